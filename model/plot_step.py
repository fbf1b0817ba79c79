#!/usr/bin/env python3
"""Phase step plot, model against transistors"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("cycle", "model_error_ps", "model_dac", "transistor_error_ps", "transistor_dac")


def read(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        table = {name: [float(row[name]) for row in rows] for name in COLUMNS}
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise SystemExit(f"plot_step: cannot read {path}: {error}")
    if len(table["cycle"]) < 2:
        raise SystemExit(f"plot_step: {path} holds fewer than two cycles")
    return table


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(f"usage: {argv[0]} STEP_CYCLES_CSV PNG [RUN]")
    table = read(argv[1])
    print(f"[plot_step] {len(table['cycle'])} cycles from {argv[1]}")

    # draw phase error above, DAC movement below
    figure, (phase, dac) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5), height_ratios=(2, 1))
    phase.plot(table["cycle"], table["transistor_error_ps"], "o-", label="transistors (schematic)")
    phase.plot(table["cycle"], table["model_error_ps"], "s--", label="model")
    phase.axvline(0, color="grey", linewidth=0.8)
    phase.set_ylabel("phase error (ps)")
    phase.legend()
    phase.grid(True, alpha=0.3)
    first_model = table["model_dac"][0]
    first_transistor = table["transistor_dac"][0]
    dac.plot(table["cycle"], [code - first_transistor for code in table["transistor_dac"]], "o-")
    dac.plot(table["cycle"], [code - first_model for code in table["model_dac"]], "s--")
    dac.set_xlabel("reference cycle after the 100 ps step")
    dac.set_ylabel("DAC code change")
    dac.grid(True, alpha=0.3)
    run = argv[3] if len(argv) == 4 else "step bench at tt"
    phase.set_title(f"100 ps reference phase step at N = 16, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=120)
    print(f"[plot_step] wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
