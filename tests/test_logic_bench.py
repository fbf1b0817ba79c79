"""Log parsing and stimulus figures of the logic bench"""

import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def test_good_log():
    print("reading a passing cold start")
    result = logic.parse_log(case("logic_bench_good.log"))
    assert result["case"] == "cold"
    assert result["checks"] == 10
    assert logic.failed(result) == 0
    assert result["figures"]["lock_us"] == pytest.approx(1.949)
    assert result["figures"]["period_steps"] == 161


def test_failure_counted():
    print("reading a run with one listed miss")
    result = logic.parse_log(case("logic_bench_miss.log"))
    assert logic.failed(result) == 1
    assert result["misses"] == ["STATUS reads 0xf7 while lost"]
    assert result["figures"]["relock_us"] == pytest.approx(0.280001)


def test_assertions_take_the_larger_count():
    print("reading assertion failures, counter below and above the printed lines")
    text = read("logic_bench_assert.log")
    assert logic.failed(logic.parse(text)) == 2
    assert logic.failed(logic.parse(text.replace("assertion_failures 1", "assertion_failures 3"))) == 3


def test_garbled_figure_fails():
    print("reading a garbled figure")
    with pytest.raises(logic.LogicBenchError):
        logic.parse_log(case("logic_bench_garbled.log"))


def test_short_log_fails():
    print("reading a log cut before its end")
    with pytest.raises(logic.LogicBenchError):
        logic.parse_log(case("logic_bench_short.log"))


def test_missing_log_fails():
    print("reading a log that does not exist")
    with pytest.raises(logic.LogicBenchError):
        logic.parse_log(case("logic_bench_absent.log"))


def test_miss_count_must_match():
    print("reading a failure count without its misses")
    text = read("logic_bench_good.log").replace("failures 0", "failures 2")
    with pytest.raises(logic.LogicBenchError):
        logic.parse(text)


PARAMS = {"ico_scale": 2.0e9, "ico_power": 0.6, "ico_dac_share": 5e-4, "ico_band_share": 0.08,
          "ico_band_power": 1.3, "tdc_trim_slope": 0.03, "tdc_rate0": 3e10, "tdc_rate1": 6e10,
          "tdc_rate2": 1.2e11, "tdc_rate3": 1.5e11}


def test_midway_scale():
    print("placing the 5 GHz target midway between two bands")
    scaled = dict(PARAMS, ico_scale=logic.midway_scale(PARAMS, 16))
    irange, band = logic.search_result(scaled, 5e9)
    low = logic.ico_frequency(scaled, irange, band)
    high = logic.ico_frequency(scaled, irange, band + 1)
    assert low < 5e9 < high
    assert math.log(5e9 / low) == pytest.approx(math.log(high / 5e9), rel=1e-6)


def test_unreachable_scale():
    print("moving the bank a quarter beyond the target both ways")
    fast = dict(PARAMS, ico_scale=logic.unreachable_scale(PARAMS, 8, fast=True))
    slow = dict(PARAMS, ico_scale=logic.unreachable_scale(PARAMS, 16, fast=False))
    assert logic.ico_frequency(fast, 0, 0) == pytest.approx(1.25 * 2.5e9)
    assert logic.ico_frequency(slow, 7, 15) == pytest.approx(5e9 / 1.25)


def test_ring_scale():
    print("scaling the TDC ring out of the calibration window")
    period = 3.2e-9
    assert logic.ring_scale(PARAMS, fast=True) * 3e10 * period == pytest.approx(200)
    slow = logic.ring_scale(PARAMS, fast=False)
    assert slow * 1.5e11 * (1 + 31 * 0.03) * period == pytest.approx(0.8 * 152)


def test_parameter_file():
    print("reading the fitted parameters at tt")
    params = logic.read_params(case("model_params_tt.args"))
    assert params["tdc_rate0"] > 1e10
    with pytest.raises(logic.LogicBenchError):
        logic.read_params(case("model_params_absent.args"))
