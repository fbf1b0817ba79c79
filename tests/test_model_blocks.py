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
        blocks.oscillator_frequencies(os.path.join(CASES, "model_osc_garbled"), [0.0])


def write_toggles(path, toggles, stop, vctl=0.35):
    """A clock of 0 and 0.7 V that toggles at the given times, with 2 ps edges centred on them."""
    rows = [(0.0, 0.0)]
    level = 0.0
    for toggle in toggles:
        rows += [(toggle - 1e-12, level), (toggle + 1e-12, 0.7 - level)]
        level = 0.7 - level
    rows.append((stop, level))
    with open(os.path.join(path, "osc.txt"), "w") as handle:
        for time_point, value in rows:
            handle.write(f"{time_point:.6e} {value:.6e} {time_point:.6e} {vctl:.6e}\n")


def test_segment_frequency_over_whole_period_pairs(tmp_path):
    print("periods alternating 200 and 208 ps read 4.902 GHz exactly, whatever the count")
    for stop in (1.0e-9, 1.1e-9, 1.2e-9, 1.4e-9):
        toggles = [10e-12]
        while toggles[-1] < stop - 130e-12:
            toggles.append(toggles[-1] + (100e-12 if len(toggles) % 4 in (1, 2) else 104e-12))
        write_toggles(str(tmp_path), toggles, stop)
        (f, vctl), = blocks.oscillator_frequencies(str(tmp_path), [0.0], settle=0.1e-9)
        assert f == pytest.approx(1 / 204e-12, rel=1e-6)
        assert vctl == pytest.approx(0.35)


def test_segments_read_apart_and_a_stopped_one_is_none(tmp_path):
    print("a 5 GHz clock, then 2.5 GHz, then stopped: each segment reads its own")
    toggles = list(np.arange(10e-12, 0.95e-9, 100e-12)) + list(np.arange(1.01e-9, 2.45e-9, 200e-12))
    write_toggles(str(tmp_path), toggles, 3.5e-9, vctl=0.3)
    found = blocks.oscillator_frequencies(str(tmp_path), [0.0, 1.0e-9, 2.5e-9], settle=0.05e-9)
    assert found[0][0] == pytest.approx(5e9, rel=1e-6)
    assert found[1][0] == pytest.approx(2.5e9, rel=1e-6)
    assert found[2][0] is None
    assert found[1][1] == pytest.approx(0.3)


def test_pair_frequency_drops_an_odd_period():
    print("four rising edges 100, 104, 100 ps apart count the last two periods only")
    edges = np.cumsum([0.0, 100e-12, 104e-12, 100e-12])
    assert blocks.pair_frequency(edges) == pytest.approx(2 / 204e-12)
    assert blocks.pair_frequency(edges[:2]) is None


def test_stepped_sources_step_only_the_changed_bits():
    print("a DAC code from 512 to 640 steps therm16 and therm19 at the second segment, not bin0")
    schedule = [(0.0, blocks.dac_levels(512)), (1e-9, blocks.dac_levels(640))]
    lines = blocks.stepped_sources(schedule).splitlines()
    therm19 = [line for line in lines if line.startswith("vtherm19 ")][0]
    assert "pwl(0 {0*vdd} 1000.0p {0*vdd} 1020.0p {1*vdd})" in therm19
    assert [line for line in lines if line.startswith("vtherm15 ")][0].endswith("{1*vdd}")
    assert [line for line in lines if line.startswith("vbin0 ")][0].endswith("{0*vdd}")
    assert "rtherm19 therm19_src therm19 {1k*rscale}" in lines


def test_oscillator_deck_starts_from_its_dc_solution(tmp_path):
    print("the deck has no uic, holds the ring mid-wave at the given vctl and runs every segment")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} vdd vss\n.ends\n" for cell in
                               ("bias", "prop", "dac", "ico", "restore", "divider", "outbuf")))

    class Bench:
        def includes(self, cells):
            return ".include header\n"

    cells = blocks.Cells(str(netlist), folder=str(tmp_path))
    segments = [{"irange": 4, "band": 8, "code": 512}, {"irange": 4, "band": 8, "code": 512, "kp": 8, "dn": 1}]
    deck, starts = blocks.oscillator_deck(Bench(), cells, {"pico": 0.34}, segments, [1e-9, 0.6e-9], vctl=0.32)
    assert starts == [0.0, 1e-9]
    tran = [line for line in deck.splitlines() if line.startswith(".tran")][0]
    assert tran == ".tran 1p 1.600n 0 4p"
    assert "v(vctl)=0.3200" in deck and "v(op2)=0.3200" in deck
    assert [line for line in deck.splitlines() if line.startswith("vdn ")][0].startswith("vdn dn_src 0 pwl(")


def test_ring_windows_by_range():
    print("range 0 below trim 16 gets the slow window, ranges 1 to 3 the short one")
    assert blocks.ring_window(0, 0) == blocks.RING_SLOW_WINDOW
    assert blocks.ring_window(0, 16) == blocks.RING_WINDOW
    assert blocks.ring_window(2, 4) == blocks.RING_FAST_WINDOW
    assert blocks.RING_FAST_WINDOW < blocks.RING_WINDOW < blocks.RING_SLOW_WINDOW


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
