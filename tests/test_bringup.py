"""Bring-up log parser"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bringup  # noqa: E402

GOOD = """case ref_loss
trace bring-up 80 polls, states 1 2 3 4 5 6 7
pass power-up returns ok
miss recovery returns timeout
figure relock_us 0.84
figure loss_ns 119
checks 2
failures 1
apb_accesses 119
refused_accesses 2
end ref_loss
assertion_failures 3
"""


def test_counts_and_figures():
    result = bringup.parse(GOOD)
    assert result["case"] == "ref_loss"
    assert result["misses"] == ["recovery returns timeout"]
    assert result["figures"] == {"relock_us": 0.84, "loss_ns": 119.0}
    assert result["traces"] == ["bring-up 80 polls, states 1 2 3 4 5 6 7"]

    # misses, assertions and refused accesses all count
    assert bringup.failed(result) == 1 + 3 + 2


def test_missing_end_fails():
    with pytest.raises(bringup.BringupError, match="did not reach its end"):
        bringup.parse(GOOD.replace("end ref_loss\n", ""))


def test_missing_count_fails():
    with pytest.raises(bringup.BringupError, match="assertion_failures"):
        bringup.parse(GOOD.replace("assertion_failures 3\n", ""))


def test_garbled_lines_fail():
    with pytest.raises(bringup.BringupError, match="garbled count"):
        bringup.parse(GOOD.replace("failures 1", "failures one"))
    with pytest.raises(bringup.BringupError, match="garbled figure"):
        bringup.parse(GOOD.replace("relock_us 0.84", "relock_us fast"))


def test_miss_count_must_agree():
    with pytest.raises(bringup.BringupError, match="1 misses"):
        bringup.parse(GOOD.replace("failures 1", "failures 0"))
    with pytest.raises(bringup.BringupError, match="never named"):
        bringup.parse(GOOD.replace("case ref_loss\n", ""))


def test_no_checks_fails():
    text = "case lock_n8\nchecks 0\nfailures 0\nrefused_accesses 0\nend\nassertion_failures 0\n"
    with pytest.raises(bringup.BringupError, match="made no checks"):
        bringup.parse(text)


def test_unreachable_cases_move_the_scale_both_ways():
    params = {"ico_scale": 2.5e9, "ico_power": 0.62, "ico_dac_share": 5.1e-4, "ico_band_share": 0.085,
              "ico_band_power": 1.3}
    plan = {name: overrides for name, _, overrides in bringup.cases(params)}
    assert plan["no_band_fast_n8"]["ico_scale"] > params["ico_scale"]
    assert plan["no_band_slow_n16"]["ico_scale"] < params["ico_scale"]
    assert plan["lock_n16"] == {}


def model_bench():
    import importlib.util
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "model.py")
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeBench:
    def __init__(self, folder):
        self.folder = str(folder)
        self.lines = []

    def log(self, message):
        self.lines.append(message)


PARAMS = {"ico": {"scale": 2.5e9, "power": 0.62, "dac_share": 5.1e-4, "band_share": 0.085, "band_power": 1.3,
                  "prop_up_share": 0.086, "prop_down_share": 0.083},
          "ring": {"rate": {"0": 1.7e10, "1": 2.7e10, "2": 4.2e10, "3": 4.8e10}, "trim_slope": 0.038},
          "bias_settle_s": 2e-8, "tdc_sign": {"offset_s": 1.2e-11}}


def test_broken_build_gives_no_count(tmp_path, monkeypatch):
    module = model_bench()

    def broken(folder, log):
        raise bringup.BringupError("Verilator failed")
    monkeypatch.setattr(module.bringup, "build", broken)
    bench = FakeBench(tmp_path)
    assert module.bringup_run(bench, PARAMS) == (None, None)
    assert any("broke off" in line for line in bench.lines)


def test_fitted_parameters_reach_the_cases(tmp_path, monkeypatch):
    module = model_bench()
    seen = {}

    def run_all(binary, folder, params, log):
        seen.update(params)
        return 3, {}
    monkeypatch.setattr(module.bringup, "build", lambda folder, log: "binary")
    monkeypatch.setattr(module.bringup, "run_all", run_all)
    failures, minutes = module.bringup_run(FakeBench(tmp_path), PARAMS)
    assert failures == 3 and minutes >= 0
    assert seen["ico_scale"] == 2.5e9 and seen["tdc_rate3"] == 4.8e10
