#!/bin/sh
# Stock flow on the loop logic
set -eu

# Place the work folder, relative to the caller
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Run the flow to the routed layout
echo "flow: stock flow into $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" finish

# Time the routed design one library corner at a time
results="$work/results/asap7/lanclk_logic/base"
for corner in slow fast; do
  echo "flow: timing the routed design with the $corner library"
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" "print-$variable" | sed -n "s/^$variable: //p")
  test -n "$libs" || { echo "flow: no $variable from the flow" >&2; exit 1; }
  LANCLK_LIBS="$libs" LANCLK_RESULTS="$results" LANCLK_CORNER="$corner" LANCLK_SDC="$here/constraint.sdc" \
    openroad -no_init -no_splash -exit "$here/report.tcl" > "$work/report_$corner.txt" 2>&1
done
echo "flow: done"
