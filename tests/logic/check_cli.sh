#!/bin/sh
# TDC decode command-line check

cli=${1:-build/logic/tdc_decode_cli}
cases=tests/cases
failed=0

if [ ! -x "$cli" ]; then
    echo "missing $cli"
    exit 1
fi

# Decode the known words
echo "decoding $cases/logic_cli_words.txt"
if "$cli" < "$cases/logic_cli_words.txt" > build/logic/cli_words.out \
    && diff -u "$cases/logic_cli_expected.txt" build/logic/cli_words.out; then
    echo "  $(wc -l < build/logic/cli_words.out) words decoded as expected"
else
    echo "  decoded words differ"
    failed=1
fi

# Refuse every garbled line
while IFS= read -r line; do
    if printf '%s\n' "$line" | "$cli" > /dev/null 2> build/logic/cli_error.out; then
        echo "  accepted garbled line '$line'"
        failed=1
    elif [ ! -s build/logic/cli_error.out ]; then
        echo "  refused '$line' without a message"
        failed=1
    else
        echo "  refused '$line'"
    fi
done < "$cases/logic_cli_garbled.txt"

exit $failed
