#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_cycles(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"cycle", "time_ns", "phase_error_ps", "dac_code"} <= set(rows[0]):
        sys.exit(f"plot_lock: {path} has no loop cycle columns")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cycles", help="loop_cycles.csv written by the loop bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", default="signoff run, loop bench at tt", help="run named in the title")
    parser.add_argument("--event", default="Lock from a 200 ps phase error",
                        help="what the run shows, for the title (a step run: 100 ps reference phase step)")
    args = parser.parse_args()
    rows = read_cycles(args.cycles)
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    code = [float(row["dac_code"]) for row in rows]

    # draw phase error and DAC code against time
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    top.plot(time, error, "o-", markersize=3)
    top.axhspan(-40, 40, color="green", alpha=0.12, label="lock window (2 TDC steps)")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(time, code, "o-", markersize=3, color="tab:orange")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    top.set_title(f"{args.event}, schematic\n{args.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_lock: wrote {args.output} from {len(rows)} cycles")


if __name__ == "__main__":
    main()
