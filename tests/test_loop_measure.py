"""Loop measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_measure as lm  # noqa: E402

PERIOD = 3.2e-9


def square(frequency, duration, step=1e-12, delay=0.0, high=0.7):
    time = np.arange(0, duration, step)
    value = np.where(((time - delay) * frequency) % 1.0 < 0.5, high, 0.0)
    value[time < delay] = 0.0
    return time, value


def test_crossings_rising_and_falling_of_known_square():
    print("crossings of a 1 GHz square")
    time, value = square(1e9, 5.2e-9, delay=0.25e-9)
    rising = lm.crossings(time, value, 0.35)
    falling = lm.crossings(time, value, 0.35, rising=False)
    assert rising[:3] == pytest.approx([0.2495e-9, 1.2495e-9, 2.2495e-9], abs=2e-12)
    assert falling[:2] == pytest.approx([0.7495e-9, 1.7495e-9], abs=2e-12)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 1e-9), abs=2e-12)


def test_crossings_rejects_mismatched_input():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_phase_error_sign_follows_late_feedback():
    print("feedback 200 ps late reads +200 ps, early reads -150 ps")
    ref = np.arange(10) * PERIOD
    late = lm.phase_errors(ref, ref + 200e-12, PERIOD)
    early = lm.phase_errors(ref, ref - 150e-12, PERIOD)
    assert late == pytest.approx(np.full(10, 200e-12))
    assert early == pytest.approx(np.full(10, -150e-12))


def test_phase_error_missing_feedback_is_nan():
    ref = np.arange(4) * PERIOD
    errors = lm.phase_errors(ref, np.array([0.0, 5 * PERIOD]), PERIOD)
    assert errors[0] == 0.0 and np.isnan(errors[1]) and np.isnan(errors[2])


def test_lock_verdict_locked_and_mean():
    ref = np.arange(40) * PERIOD
    fb = ref + 10e-12
    verdict = lm.lock_verdict(ref, fb, PERIOD)
    assert verdict["locked"]
    assert verdict["mean_error"] == pytest.approx(10e-12)
    assert verdict["fb_count"] == 16


def test_lock_verdict_worst_cycle_in_either_order():
    print("one cycle out of the window fails lock wherever it sits")
    ref = np.arange(40) * PERIOD
    for spoiled in (24, 39):
        fb = ref + 5e-12
        fb[spoiled] += 60e-12
        verdict = lm.lock_verdict(ref, fb, PERIOD)
        assert not verdict["locked"]
        assert verdict["worst_error"] == pytest.approx(65e-12)


def test_lock_verdict_rejects_wrong_frequency():
    print("feedback at a different frequency is not lock")
    ref = np.arange(40) * PERIOD
    fb = np.arange(42) * PERIOD * (1 - 2e-3) + ref[-17] * 2e-3
    verdict = lm.lock_verdict(ref, fb, PERIOD, limit=1e-9)
    assert not verdict["locked"]
    assert verdict["frequency_error"] == pytest.approx(-2e-3, rel=0.05)


def test_lock_verdict_rejects_extra_feedback_edge():
    ref = np.arange(40) * PERIOD
    fb = np.sort(np.concatenate([ref, [ref[30] + PERIOD / 2]]))
    assert not lm.lock_verdict(ref, fb, PERIOD)["locked"]


def test_lock_verdict_needs_enough_cycles():
    with pytest.raises(lm.MeasureError):
        lm.lock_verdict(np.arange(5) * PERIOD, np.arange(5) * PERIOD, PERIOD)


def test_settle_cycle():
    errors = np.array([200, 150, 90, 50, 30, -20, 10, 5]) * 1e-12
    assert lm.settle_cycle(errors) == 4
    assert lm.settle_cycle(np.array([1e-9] * 3)) is None


def test_average_power_of_known_current():
    print("2 mA from 0.7 V reads 1.4 mW, not half or double")
    time = np.linspace(0, 10e-9, 1001)
    current = np.full(time.size, -2e-3)
    assert lm.average_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3)
    with pytest.raises(lm.MeasureError):
        lm.average_power(time, current, 0.7, 5e-9, 20e-9)


def test_read_wrdata_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.5 1e-12 2.5\n")
    time, data = lm.read_wrdata(good, ["a", "b"])
    assert time[1] == 1e-12 and data["b"][1] == 2.5
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 nan? 1e-12 2.5\n")
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(garbled, ["a", "b"])
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(good, ["a", "b", "c"])
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_timepoints_parse_and_missing():
    assert lm.timepoints("Transient timepoints = 9\nAccepted timepoints = 508\n") == 508
    with pytest.raises(lm.MeasureError):
        lm.timepoints("no statistics here")
