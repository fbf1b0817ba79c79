#!/usr/bin/env python3
"""Run-time copies of Liberty files without the cells the flow may not use"""

import fnmatch
import gzip
import os
import re
import sys

CELL = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{')


def opened(path):
    return gzip.open(path, "rt") if path.endswith(".gz") else open(path)


def trim(source, target, patterns):
    """Copy source to target, leaving out every cell group whose name matches a pattern."""
    kept = dropped = 0
    depth = 0
    skipping = False
    with opened(source) as text, open(target + ".tmp", "w") as out:
        for line in text:
            if not skipping:
                match = CELL.match(line)
                if match and any(fnmatch.fnmatchcase(match.group(1), pattern) for pattern in patterns):
                    skipping = True
                    depth = 0
                    dropped += 1
                elif match:
                    kept += 1
            if skipping:
                depth += line.count("{") - line.count("}")
                if depth <= 0 and "}" in line:
                    skipping = False
                continue
            out.write(line)
    if skipping or kept == 0:
        raise SystemExit(f"trim_liberty: {source} ends inside a cell or keeps none")
    os.replace(target + ".tmp", target)
    return kept, dropped


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: trim_liberty.py FOLDER 'PATTERNS' LIBERTY...")
    folder, patterns = sys.argv[1], sys.argv[2].split()
    os.makedirs(folder, exist_ok=True)
    for source in sys.argv[3:]:
        name = os.path.basename(source)
        if name.endswith(".gz"):
            name = name[:-3]
        kept, dropped = trim(source, os.path.join(folder, name), patterns)
        print(f"trim_liberty: {name}: {kept} cells kept, {dropped} left out", flush=True)


if __name__ == "__main__":
    main()
