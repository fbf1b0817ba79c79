"""Bias spread measurement tests"""

import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bias_measure as bm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
NAMES = ["i(vbase)", "i(vrest)", "i(vunit)"]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Sigma and extremes

def test_sigma_of_a_known_set():
    # deviations 0, +2, -2, +4, -4 from 100: sample variance 40 / 4 = 10
    spread = bm.spread({1: 100.0, 2: 102.0, 3: 98.0, 4: 104.0, 5: 96.0}, 100.0)
    print(f"sigma {spread['sigma_pct']:.4f} %")
    assert spread["sigma_pct"] == pytest.approx(math.sqrt(10.0), rel=1e-9)
    assert spread["mean"] == pytest.approx(100.0)


def test_sigma_uses_n_minus_one():
    spread = bm.spread({1: 9.0, 2: 11.0}, 10.0)
    assert spread["sigma_pct"] == pytest.approx(100.0 * math.sqrt(2.0) / 10.0, rel=1e-9)
    assert spread["sigma_pct"] != pytest.approx(10.0, rel=1e-3)


def test_sigma_is_taken_against_the_nominal_current():
    figures = {1: 100.0, 2: 102.0, 3: 98.0, 4: 104.0, 5: 96.0}
    assert bm.spread(figures, 200.0)["sigma_pct"] == pytest.approx(math.sqrt(10.0) / 2, rel=1e-9)
    assert bm.spread(figures, 50.0)["sigma_pct"] == pytest.approx(2 * math.sqrt(10.0), rel=1e-9)


def test_extremes_in_both_orders():
    rising = bm.spread({7: 90.0, 8: 110.0}, 100.0)
    falling = bm.spread({7: 110.0, 8: 90.0}, 100.0)
    assert (rising["min_seed"], rising["max_seed"]) == (7, 8)
    assert (falling["min_seed"], falling["max_seed"]) == (8, 7)
    for found in (rising, falling):
        assert found["min"] == 90.0 and found["max"] == 110.0
        assert found["min_pct"] == pytest.approx(-10.0)
        assert found["max_pct"] == pytest.approx(10.0)


def test_extremes_are_taken_against_the_nominal_current():
    found = bm.spread({1: 95.0, 2: 99.0, 3: 97.0}, 98.0)
    assert found["min_pct"] == pytest.approx(100.0 * (95.0 / 98.0 - 1.0))
    assert found["max_pct"] == pytest.approx(100.0 * (99.0 / 98.0 - 1.0))
    assert found["max_pct"] > 0 > found["min_pct"]


@pytest.mark.parametrize("figures, nominal", [
    ({}, 100.0),
    ({1: 100.0}, 100.0),
    ({1: 100.0, 2: float("nan")}, 100.0),
    ({1: 100.0, 2: -3.0}, 100.0),
    ({1: 100.0, 2: 101.0}, 0.0),
    ({1: 100.0, 2: 101.0}, float("inf")),
])
def test_spread_refuses_bad_input(figures, nominal):
    with pytest.raises(bm.MeasureError):
        bm.spread(figures, nominal)


# Supply step

def test_supply_step_of_a_known_pair():
    assert bm.supply_pct(200.0, 201.0, 0.01) == pytest.approx(0.5)
    assert bm.supply_pct(200.0, 199.0, 0.01) == pytest.approx(-0.5)


def test_supply_step_scales_to_10_mv():
    assert bm.supply_pct(200.0, 201.0, 0.02) == pytest.approx(0.25)
    assert bm.supply_pct(200.0, 201.0, 0.005) == pytest.approx(1.0)


@pytest.mark.parametrize("base, stepped, step", [
    (0.0, 1.0, 0.01), (1.0, -1.0, 0.01), (1.0, 1.0, 0.0), (float("nan"), 1.0, 0.01), (1.0, 1.0, -0.01),
])
def test_supply_step_refuses_bad_input(base, stepped, step):
    with pytest.raises(bm.MeasureError):
        bm.supply_pct(base, stepped, step)


# Reading ngspice logs

def test_values_from_a_case_log():
    values = bm.read_values(read_case("bias_op.log"), NAMES)
    print(values)
    assert values == pytest.approx([9.041288e-05, 4.068661e-04, -1.151531e-05])


def test_values_in_the_order_asked():
    values = bm.read_values(read_case("bias_op.log"), list(reversed(NAMES)))
    assert values == pytest.approx([-1.151531e-05, 4.068661e-04, 9.041288e-05])


def test_missing_value_fails():
    text = read_case("bias_op.log").replace("i(vrest)", "i(vother)")
    with pytest.raises(bm.MeasureError, match="i\\(vrest\\)"):
        bm.read_values(text, NAMES)


def test_garbled_log_fails():
    with pytest.raises(bm.MeasureError):
        bm.read_values(read_case("bias_op_garbled.log"), NAMES)


def test_non_finite_value_fails():
    text = read_case("bias_op.log").replace("4.068661e-04", "nan")
    with pytest.raises(bm.MeasureError):
        bm.read_values(text, NAMES)


def test_conflicting_values_fail():
    text = read_case("bias_op.log") + "i(vbase) = 1.0e-05\n"
    with pytest.raises(bm.MeasureError):
        bm.read_values(text, NAMES)
