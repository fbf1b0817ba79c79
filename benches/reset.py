#!/usr/bin/env python3
"""Reset test of the loop logic in Icarus"""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from benchlib import Bench  # noqa: E402

SOURCES = [
    "rtl/lanclk_pkg.sv", "rtl/reset_sync.sv", "rtl/cdc_handshake.sv", "rtl/tdc_bank.sv",
    "rtl/tdc_decode.sv", "rtl/integ_acc.sv", "rtl/fb_count.sv", "rtl/ref_watch.sv",
    "rtl/lock_detect.sv", "rtl/prop_trim.sv", "rtl/startup_seq.sv", "rtl/apb_regs.sv",
    "rtl/lanclk_checks.sv", "rtl/lanclk_logic.sv", "tests/logic/reset_check.sv",
]
OUTPUT_BITS = 100
LINE = re.compile(r"^output (zero|after) (\w+) ([01xzXZ]+)$")


def count_unknown(text, when="after"):
    """Unknown output bits in one snapshot of the reset check's log."""
    bits = {}
    for line in text.splitlines():
        if not line.startswith("output "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"garbled output line: {line!r}")
        if match.group(1) == when:
            bits[match.group(2)] = match.group(3).lower()
    width = sum(len(value) for value in bits.values())
    if width != OUTPUT_BITS:
        raise ValueError(f"{width} output bits printed at '{when}', expected {OUTPUT_BITS}")
    return sum(value.count("x") + value.count("z") for value in bits.values())


def main():
    bench = Bench("reset")
    folder = bench.folder
    os.makedirs(folder, exist_ok=True)
    started = time.time()
    before = os.times().children_user + os.times().children_system

    # Compile the logic with the check
    program = os.path.join(folder, "reset_check.vvp")
    command = ["iverilog", "-g2012", "-o", program, "-s", "reset_check"] + [os.path.join(ROOT, s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "compile.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"reset: iverilog failed\n{result.stderr[-2000:]}")

    # Run both modes and count unknown bits
    total = 0
    at_zero = 0
    for manual in (0, 1):
        result = subprocess.run(["vvp", "-n", program, f"+manual={manual}"], capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, f"manual{manual}.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise SystemExit(f"reset: vvp failed with manual {manual}\n{log[-2000:]}")
        after = count_unknown(log, "after")
        zero = count_unknown(log, "zero")
        bench.log(f"manual {manual}: {after} unknown output bits after reset, {zero} in reset before any clock")
        total += after
        at_zero += zero

    used = os.times().children_user + os.times().children_system - before
    bench.log(f"{time.time() - started:.1f} s, {used / 60:.3f} CPU minutes")
    print(f"unknown_outputs = {total}")
    print(f"unknown_outputs_at_zero = {at_zero}")


if __name__ == "__main__":
    main()
