"""Loop equations of the model"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_equations as eq  # noqa: E402


def test_budget_loop_gives_its_bandwidth_and_peaking():
    print("alpha 0.10, beta 1.1e-3, one cycle of latency")
    bandwidth, peaking = eq.bandwidth_and_peaking(0.10, 1.1e-3, 1)
    assert 5.70e6 < bandwidth < 5.85e6
    assert 0.62 < peaking < 0.72


def test_high_integral_gain_raises_peaking():
    print("beta 50 % high")
    bandwidth, peaking = eq.bandwidth_and_peaking(0.10, 1.65e-3, 1)
    assert 5.95e6 < bandwidth < 6.15e6
    assert 0.88 < peaking < 1.0


def test_doubled_alpha_is_caught():
    print("alpha doubled against the budget")
    bandwidth, _ = eq.bandwidth_and_peaking(0.20, 1.1e-3, 1)
    assert bandwidth > 9e6


def test_alpha_alone_is_a_first_order_loop():
    print("proportional path alone: -3 dB where the sampled pole says")
    alpha = 0.05
    bandwidth, peaking = eq.bandwidth_and_peaking(alpha, 0.0 + 1e-12, 1)
    # H = alpha / (z - 1 + alpha) has |H| = 1/sqrt(2) where |z - 1 + alpha| = sqrt(2) alpha
    f = np.linspace(1e4, eq.F_REF / 2, 200001)
    z = np.exp(2j * np.pi * f / eq.F_REF)
    expected = f[np.argmax(np.abs(z - 1 + alpha) > np.sqrt(2) * alpha)]
    assert abs(bandwidth - expected) < 2e4
    assert peaking < 0.01


def test_gains_from_block_figures():
    print("alpha and beta from the budget's block figures")
    assert eq.alpha_from(0.5e9, 5e9) == pytest.approx(0.10)
    beta = eq.beta_from(0.032 * 256, 1.07e6, 5e9, 20e-12)
    assert beta == pytest.approx(1.096e-3, rel=1e-3)
    assert eq.beta_from(0.032 * 256, 1.07e6, 5e9, 40e-12) == pytest.approx(beta / 2)


def test_step_response_sign_and_first_correction():
    print("a 100 ps reference delay makes the feedback early, then alpha takes a tenth a cycle")
    errors = eq.step_response(0.10, 1.1e-3, 100e-12, 5, latency=1, before=2)
    assert errors[0] == 0 and errors[1] == 0
    assert errors[2] == pytest.approx(-100e-12)
    assert errors[3] == pytest.approx(-90e-12)
    assert errors[4] == pytest.approx(-100e-12 * 0.9 * 0.9 + 1.1e-3 * 100e-12, rel=1e-9)


def test_step_response_matches_transfer_function():
    print("time domain against the characteristic equation of L(z), latency 1 and 2")
    alpha, beta = 0.12, 2e-3
    for latency in (1, 2):
        e = eq.step_response(alpha, beta, 1.0, 80, latency=latency)
        # (z - 1)^2 + alpha (z - 1) + beta z^(1 - latency) = 0 on the error after the step
        for k in range(latency, 75):
            left = (e[k + 2] - e[k + 1]) - (e[k + 1] - e[k]) + alpha * (e[k + 1] - e[k])
            assert left == pytest.approx(-beta * e[k + 1 - latency], abs=1e-12)
        assert abs(e[-1]) < 0.1


def test_unstable_loop_fails():
    print("beta far too large")
    with pytest.raises(ValueError):
        eq.bandwidth_and_peaking(0.10, 0.5, 1)


def test_bad_gains_fail():
    print("negative or zero block figures")
    with pytest.raises(ValueError):
        eq.alpha_from(-1e6, 5e9)
    with pytest.raises(ValueError):
        eq.beta_from(8, 1e6, 5e9, 0.0)
    with pytest.raises(ValueError):
        eq.bandwidth_and_peaking(0.1, 1e-3, 0)
