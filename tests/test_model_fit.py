"""ICO and ring fits of the model"""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LAW = {"scale": 2.5e9, "power": 0.6, "dac_share": 5e-4, "band_share": 0.09, "band_power": 1.2,
       "prop_up_share": 0.088, "prop_down_share": 0.084}
GRID = [(4, 8, 512), (4, 8, 0), (4, 8, 1023), (4, 0, 512), (4, 4, 512), (4, 12, 512), (4, 15, 512),
        (1, 8, 512), (7, 8, 512), (2, 12, 512)]


def points(law, grid):
    return [{"irange": r, "band": b, "code": c, "f": fit.ico_frequency(law, r, b, c)} for r, b, c in grid]


def test_fit_recovers_a_known_law():
    print("ten points from a known law, recovered at held-out codes")
    params = fit.fit_ico(points(LAW, GRID))
    assert params["power"] == pytest.approx(0.6, rel=1e-3)
    assert params["dac_share"] == pytest.approx(5e-4, rel=1e-3)
    held = points(LAW, [(2, 1, 578), (6, 3, 200), (0, 15, 900)])
    assert abs(fit.held_out_error(params, held)) < 0.05


def test_held_out_error_catches_a_doubled_dac_step():
    print("a law with twice the DAC share misses held-out DAC codes by far more than the fit error")
    params = fit.fit_ico(points(LAW, GRID))
    doubled = dict(LAW, dac_share=2 * LAW["dac_share"])
    held = points(doubled, [(4, 8, 1023)])
    assert fit.held_out_error(params, held) < -10


def test_held_out_error_keeps_the_worst_sign_in_both_orders():
    print("worst held-out error picked whichever order the points come in")
    params = dict(LAW)
    high = {"irange": 4, "band": 8, "code": 512, "f": fit.ico_frequency(LAW, 4, 8, 512) / 1.02}
    low = {"irange": 4, "band": 8, "code": 0, "f": fit.ico_frequency(LAW, 4, 8, 0) / 0.95}
    assert fit.held_out_error(params, [high, low]) == pytest.approx(-5, abs=0.01)
    assert fit.held_out_error(params, [low, high]) == pytest.approx(-5, abs=0.01)


def test_prop_shares_from_up_and_down():
    print("source and sink units recovered from the frequencies with UP or DN held")
    params = dict(LAW)
    f_up = fit.ico_frequency(LAW, 2, 12, 509, drive=1, kp=16)
    f_down = fit.ico_frequency(LAW, 2, 12, 509, drive=-1, kp=16)
    shares = fit.fit_prop(params, 2, 12, 509, 16, f_up, f_down)
    assert shares["prop_up_share"] == pytest.approx(0.088, rel=1e-6)
    assert shares["prop_down_share"] == pytest.approx(0.084, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_prop(params, 2, 12, 509, 16, f_down, f_up)


def test_codes_reach_the_target():
    print("codes for 5.0 GHz put the law within one DAC step of the target")
    irange, band, code = fit.codes_for(LAW, 5e9)
    step = fit.ico_frequency(LAW, irange, band, code + 1) - fit.ico_frequency(LAW, irange, band, code)
    assert abs(fit.ico_frequency(LAW, irange, band, code) - 5e9) <= step
    with pytest.raises(fit.FitError):
        fit.codes_for(LAW, 50e9)


def test_ring_fit_and_step():
    print("ring step from a known rate law, range held")
    rate = 1 / 30e-12
    steps = {(0, trim): 1 / (rate * (1 + 0.03 * trim)) for trim in (0, 16, 31)}
    steps[(2, 16)] = 1 / (4 * rate * (1 + 0.03 * 16))
    ring = fit.fit_ring(steps)
    assert ring["trim_slope"] == pytest.approx(0.03, rel=1e-6)
    assert fit.ring_step(ring, 0, 16) == pytest.approx(steps[(0, 16)], rel=1e-9)
    assert fit.ring_step(ring, 2, 4) == pytest.approx(1 / (4 * rate * 1.12), rel=1e-9)


def test_garbled_measurements_fail():
    print("garbled and missing measurement input")
    with open(os.path.join(CASES, "model_ico_garbled.json")) as handle:
        garbled = json.load(handle)
    with pytest.raises(fit.FitError):
        fit.fit_ico(garbled)
    with pytest.raises(fit.FitError):
        fit.fit_ico(points(LAW, GRID)[:3])
    with pytest.raises(fit.FitError):
        fit.fit_ring({})
    with pytest.raises(fit.FitError):
        fit.fit_ring({(0, 0): float("nan"), (0, 31): 17e-12})
