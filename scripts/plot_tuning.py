#!/usr/bin/env python3
"""ICO tuning curves"""

import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fit  # noqa: E402

POINT = re.compile(r"^\[model\] ((?:ico|dac)_\w+): irange (\d+), band (\d+), DAC (\d+)(, kp \d+, (?:up|dn) [01])?: "
                   r"([0-9]+\.[0-9]+) GHz, vctl [-0-9.]+ V$")
TARGETS_GHZ = (2.5, 3.75, 5.0)
CODES = np.arange(0, 1024, 8)


class TuningError(ValueError):
    """The model bench's output is missing or cannot be read."""


def read_points(log):
    """Oscillator points that the model bench measured: [(irange, band, code, f in Hz)]."""
    if not os.path.exists(log):
        raise TuningError(f"no bench log {log}")
    points = []
    with open(log) as handle:
        for number, text in enumerate(handle, start=1):
            text = text.strip()
            found = POINT.match(text)
            # skip the proportional probes, whose UP current moves them off the tuning curve
            if found:
                if not found.group(5):
                    irange, band, code = (int(found.group(index)) for index in (2, 3, 4))
                    points.append((irange, band, code, float(found.group(6)) * 1e9))
            elif re.match(r"^\[model\] (ico|dac)_\w+: irange", text):
                raise TuningError(f"{log}:{number}: cannot read {text!r}")
    if not points:
        raise TuningError(f"{log} holds no oscillator point")
    return points


def read_law(path):
    """Fitted ICO law and the operating codes from model_params.json."""
    if not os.path.exists(path):
        raise TuningError(f"no model parameters {path}")
    with open(path) as handle:
        try:
            params = json.load(handle)
        except json.JSONDecodeError as error:
            raise TuningError(f"{path}: {error}") from error
    ico = params.get("ico") if isinstance(params, dict) else None
    if not isinstance(ico, dict) or any(not isinstance(ico.get(name), (int, float)) for name in fit.ICO_NAMES):
        raise TuningError(f"{path} has no fitted ICO law ({', '.join(fit.ICO_NAMES)})")
    return ico, params.get("corner", "unknown")


def curve(law, irange, band):
    return np.array([fit.ico_frequency(law, irange, band, int(code)) for code in CODES])


def families(points):
    """(bands at the training irange, iranges at the training band, other settings)."""
    iranges = [irange for irange, _, _, _ in points]
    bands = [band for _, band, _, _ in points]
    main_irange = max(set(iranges), key=iranges.count)
    main_band = max(set(bands), key=bands.count)
    others = sorted({(irange, band) for irange, band, _, _ in points if irange != main_irange and band != main_band})
    return main_irange, main_band, others


def plot(folder, out, source):
    points = read_points(os.path.join(folder, "command.log"))
    law, corner = read_law(os.path.join(folder, "model_params.json"))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    main_irange, main_band, others = families(points)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.5, 4.2), sharey=True)
    colours = plt.get_cmap("viridis")

    # draw each band at the training irange
    for band in range(16):
        left.plot(CODES, curve(law, main_irange, band) / 1e9, color=colours(band / 15), linewidth=0.9)
    chosen = [point for point in points if point[0] == main_irange]
    left.scatter([p[2] for p in chosen], [p[3] / 1e9 for p in chosen], c=[colours(p[1] / 15) for p in chosen],
                 edgecolors="black", zorder=3, s=22, label="schematic point")
    left.set_title(f"bands 0 to 15 at irange {main_irange}", fontsize=9)

    # draw each irange at the training band, and the other measured settings
    for irange in range(8):
        right.plot(CODES, curve(law, irange, main_band) / 1e9, color=colours(irange / 7), linewidth=0.9,
                   label=f"irange {irange}" if irange in (0, 7) else None)
    for index, (irange, band) in enumerate(others):
        right.plot(CODES, curve(law, irange, band) / 1e9, color=plt.get_cmap("tab10")(index % 10),
                   linestyle="--", linewidth=0.9, label=f"irange {irange}, band {band}")
    chosen = [point for point in points if point[0] != main_irange or point[1] == main_band]
    right.scatter([p[2] for p in chosen], [p[3] / 1e9 for p in chosen], color="white", edgecolors="black",
                  zorder=3, s=22, label="schematic point")
    right.set_title(f"irange 0 to 7 at band {main_band}", fontsize=9)

    for axes in (left, right):
        for target in TARGETS_GHZ:
            axes.axhline(target, color="red", linewidth=0.6, linestyle=":")
        axes.set_xlabel("DAC code")
        axes.set_xlim(0, 1023)
        axes.grid(alpha=0.3)
    left.set_ylabel("ICO frequency (GHz)")
    left.legend(fontsize=7, loc="upper left")
    right.legend(fontsize=7, loc="upper left")
    figure.suptitle(f"ICO tuning at {corner}: schematic points and the model's fitted law\n{source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return len(points)


def main(argv):
    if len(argv) != 4:
        print(f"usage: {argv[0]} MODEL_BENCH_FOLDER OUT.png SOURCE", file=sys.stderr)
        return 2
    try:
        count = plot(argv[1], argv[2], argv[3])
    except TuningError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    print(f"plot_tuning: {count} points and the fitted law into {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
