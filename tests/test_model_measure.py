"""Oscillator runs of the model's block measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402
import measure  # noqa: E402


class Bench:
    """Writes a 5 GHz clock for every run; source stepping alone fails when told to."""

    def __init__(self, folder, source_fails, needs_source):
        self.folder = folder
        self.source_fails = source_fails
        self.needs_source = needs_source
        self.decks = []

    def includes(self, cells):
        return ".include header\n"

    def log(self, message):
        print(message)

    def run(self, name, deck):
        self.decks.append(deck)
        if "gminsteps=0" in deck and self.source_fails:
            raise SystemExit("ngspice failed: source stepping failed")
        path = os.path.join(self.folder, name)
        os.makedirs(path, exist_ok=True)
        t = np.arange(0, 2.0e-9, 1e-12)
        clock = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 5e9 * t + 0.1))
        with open(os.path.join(path, "osc.txt"), "w") as handle:
            for row in zip(t, clock, t, np.full_like(t, 0.33)):
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
        return path, "Note: Source stepping completed\n" if self.needs_source else ""


def cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} vdd vss\n.ends\n" for cell in
                               ("bias", "prop", "dac", "ico", "restore", "divider", "outbuf")))
    return blocks.Cells(str(netlist), folder=str(tmp_path))


@pytest.mark.parametrize("source_fails", [False, True])
def test_source_stepping_kept_once_needed_and_dropped_when_it_fails(tmp_path, source_fails):
    print("a run that needed source stepping makes the next start with it; a failure goes back")
    measure.DC_START["source_stepping"] = False
    bench = Bench(str(tmp_path), source_fails, needs_source=True)
    codes = [{"irange": 4, "band": 8, "code": 512}]
    first = measure.run_segments(bench, cells(tmp_path), "one", codes, [1.5e-9])
    assert first[0][0] == pytest.approx(5e9, rel=1e-3)
    assert "gminsteps=0" not in bench.decks[0]
    assert measure.DC_START["source_stepping"]
    measure.run_segments(bench, cells(tmp_path), "two", codes, [1.5e-9])
    assert "gminsteps=0" in bench.decks[1]
    assert len(bench.decks) == (3 if source_fails else 2)
    if source_fails:
        assert "gminsteps=0" not in bench.decks[2]
    measure.DC_START["source_stepping"] = False


def test_window_holds_the_periods_after_settling():
    print("2.6 periods at 2.5 GHz after 0.35 ns is 1.39 ns; a fast segment keeps 0.4 ns")
    assert measure.window(2.5e9) == pytest.approx(blocks.OSC_SETTLE + 2.6 / 2.5e9)
    assert measure.window(20e9) == pytest.approx(blocks.OSC_SETTLE + measure.MIN_WINDOW)
