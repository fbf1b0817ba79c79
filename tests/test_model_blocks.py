"""Deck pieces and readers of the model's block measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_settling_of_a_known_exponential():
    print("current rising as 1 - exp(-t / 10 ns) from 5 ns: 2 % is reached at 10 ns x ln 50")
    t = np.linspace(0, 400e-9, 40001)
    current = np.where(t > 5e-9, 1e-4 * (1 - np.exp(-(t - 5e-9) / 10e-9)), 0.0)
    assert blocks.settling_time(t, current, 5e-9) == pytest.approx(10e-9 * math.log(50), rel=2e-3)
    assert blocks.settling_time(t, -current, 5e-9) == pytest.approx(10e-9 * math.log(50), rel=2e-3)


def test_settling_that_never_ends_fails():
    print("a ramp to the end of the run, and a current that never rises")
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(blocks.MeasureError):
        blocks.settling_time(t, t * 1e-3, 0.0)
    with pytest.raises(blocks.MeasureError):
        blocks.settling_time(t, np.zeros_like(t), 0.0)


def test_instances_follow_the_port_list(tmp_path):
    print("ports taken by name from the netlist, new ports on their own nets")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider clk sel0 sel1 fb count vdd vss\n.ends\n"
                       ".subckt pfd ref fb en force_up up upb dn dnb both\n+ vdd vss\n.ends\n")
    cells = blocks.Cells(str(netlist), folder=str(tmp_path))
    assert cells.instance("xdivider", "divider") == "xdivider clk sel0 sel1 fb count vdd 0 divider"
    assert cells.instance("xpfd", "pfd", {"en": "pfd_en"}).split()[3:5] == ["pfd_en", "force_up"]
    assert cells.has("divider", "count") and not cells.has("divider", "range0")
    with pytest.raises(blocks.MeasureError):
        cells.instance("xring", "tdcring")


def test_ring_steps_from_a_known_wave(tmp_path):
    print("a 320 ps ring period reads 20 ps a step")
    t = np.arange(0, 2.4e-9, 1e-12)
    wave = np.sin(2 * np.pi * t / 320e-12 + 0.3)
    with open(tmp_path / "ring.txt", "w") as handle:
        for time_point, value in zip(t, wave):
            handle.write(f"{time_point:.6e} {value:.6e}\n")
    steps = blocks.ring_steps(str(tmp_path), [(0.0, 0, 0), (1.2e-9, 0, 31)])
    assert steps[(0, 0)] == pytest.approx(20e-12, rel=1e-3)
    assert steps[(0, 31)] == pytest.approx(20e-12, rel=1e-3)


def test_garbled_oscillator_output_fails():
    print("a wrdata file with a text field")
    with pytest.raises(blocks.MeasureError):
        blocks.oscillator_frequency(os.path.join(CASES, "model_osc_garbled"))


def test_sign_turn_between_the_intervals_either_way_round():
    print("sign turning between +2 and +5 ps reads +3.5 ps, in either order of the intervals")
    intervals = [-9e-12, -5e-12, -2e-12, -0.5e-12, 0.5e-12, 2e-12, 5e-12, 9e-12]
    signs = [0, 0, 0, 0, 0, 0, 1, 1]
    assert blocks.sign_offset(intervals, signs) == pytest.approx(3.5e-12)
    assert blocks.sign_offset(intervals[::-1], signs[::-1]) == pytest.approx(3.5e-12)
    assert blocks.sign_offset(intervals, [0, 0, 0, 0, 1, 1, 1, 1]) == pytest.approx(0.0)


def test_swapped_or_missing_signs_fail():
    print("a swapped sign, a sign that never turns, a second turn, a missing reading")
    intervals = [-5e-12, -1e-12, 1e-12, 5e-12]
    for signs in ([1, 1, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [0, 0, 1]):
        with pytest.raises(blocks.MeasureError):
            blocks.sign_offset(intervals, signs)


def write_sign_wave(path, stops, signs, dropped=()):
    t = np.arange(0, stops[-1] + 1.2e-9, 2e-12)
    sign = np.zeros_like(t)
    done = np.zeros_like(t)
    for index, (stop, value) in enumerate(zip(stops, signs)):
        held = (t >= stop + 0.1e-9) & (t < stop + 1.0e-9)
        sign[held] = 0.7 * value
        if index not in dropped:
            done[(t >= stop + 0.35e-9) & (t < stop + 0.65e-9)] = 0.7
    with open(os.path.join(path, "sign.txt"), "w") as handle:
        for row in zip(t, sign, t, done):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_sign_read_at_each_done_edge(tmp_path):
    print("three conversions read 1, 0, 1 at their done edges; a missing done fails")
    stops = [1e-9, 2.2e-9, 3.4e-9]
    write_sign_wave(str(tmp_path), stops, [1, 0, 1])
    assert blocks.sign_readings(str(tmp_path), stops) == [1, 0, 1]
    write_sign_wave(str(tmp_path), stops, [1, 0, 1], dropped=(1,))
    with pytest.raises(blocks.MeasureError):
        blocks.sign_readings(str(tmp_path), stops)


def test_slow_ring_reads_in_its_longer_window(tmp_path):
    print("110 ps a step at range 0, trim 0 fits its 4 ns window; the next code starts after it")
    slow, fast = 2 * 8 * 110e-12, 2 * 8 * 20e-12
    t = np.arange(0, 6.0e-9, 1e-12)
    wave = np.where(t < 4.0e-9, np.sin(2 * np.pi * t / slow + 0.3), np.sin(2 * np.pi * (t - 4.0e-9) / fast + 0.3))
    with open(tmp_path / "ring.txt", "w") as handle:
        for time_point, value in zip(t, wave):
            handle.write(f"{time_point:.6e} {value:.6e}\n")
    steps = blocks.ring_steps(str(tmp_path), [(0.0, 0, 0), (4.0e-9, 0, 31)])
    assert steps[(0, 0)] == pytest.approx(110e-12, rel=2e-3)
    assert steps[(0, 31)] == pytest.approx(20e-12, rel=2e-3)
