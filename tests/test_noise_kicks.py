"""Kick schedule of the noise bench"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402
import noise_budget as nb  # noqa: E402

PERIOD = 200e-12


def test_every_kick_is_placed_once_at_its_phase():
    print("23 kicks over four copies, each at its planned phase of a 200 ps grid")
    schedule, ends, preamble = noise.kick_schedule(PERIOD)
    plan = noise.kick_plan()
    placed = sorted(index for kicks in schedule for index, *_ in kicks)
    assert placed == list(range(len(plan)))
    grid = preamble + np.arange(-3, 60) * PERIOD
    for kicks in schedule:
        for index, node, charge, start in kicks:
            assert (node, charge) == plan[index][:2]
            phase = nb.kick_phase(grid, start + noise.KICK_WIDTH / 2)
            assert min(abs(phase - plan[index][2]), 1 - abs(phase - plan[index][2])) < 1e-6


def test_shifts_are_read_after_the_ring_has_settled():
    print("op0 shifts read at least 2.5 cycles after their kick, the vctl shift 6.5 cycles after")
    schedule, ends, _ = noise.kick_schedule(PERIOD)
    for kicks, copy_ends in zip(schedule, ends):
        for (index, node, _, start), end in zip(kicks, copy_ends):
            settle = (end - 1.5 * PERIOD - start) / PERIOD
            assert settle >= (6.5 if node == "vctl" else 2.5) - 0.01


def test_copies_share_the_kicks_evenly():
    print("no copy runs more than one window past another")
    schedule, ends, _ = noise.kick_schedule(PERIOD)
    last = [copy_ends[-1] for copy_ends in ends]
    assert len(schedule) == noise.KICKED_COPIES
    assert max(last) - min(last) <= (noise.WINDOW_CYCLES + 0.5) * PERIOD


def test_known_shifts_come_back_from_each_copy():
    print("each copy's edges lag the quiet copy by a known step at every kick, read back in plan order")
    schedule, ends, preamble = noise.kick_schedule(PERIOD)
    quiet = np.arange(80) * PERIOD + 37e-12
    expected = {}
    for number, (kicks, copy_ends) in enumerate(zip(schedule, ends)):
        edges = quiet.copy()
        for index, _, _, start in kicks:
            step = (1 + index) * 0.1e-12 * (-1) ** (index + number)
            edges[edges > start] += step
            expected[index] = -2 * math.pi * step / PERIOD
        shifts = nb.kick_shifts(edges, quiet, [start for *_, start in kicks], copy_ends, preamble, PERIOD)
        got = dict(zip([index for index, *_ in kicks], shifts))
        for index, value in got.items():
            assert value == pytest.approx(expected[index], rel=1e-6)
    assert sorted(expected) == list(range(len(noise.kick_plan())))


def test_one_copy_still_schedules_every_kick():
    print("a single kicked copy takes the kicks one after another")
    schedule, ends, preamble = noise.kick_schedule(PERIOD, copies=1)
    times = [start for *_, start in schedule[0]]
    assert len(times) == len(noise.kick_plan())
    assert np.all(np.diff(times) > 3.4 * PERIOD)
    assert np.all(np.diff(ends[0]) > 0)
