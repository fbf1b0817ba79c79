"""Per-cycle loop equations"""

import math

import numpy as np

F_REF = 312.5e6
T_REF = 1 / F_REF
IN_STEP_WEIGHT = 1 / 8


def alpha_from(prop_step_hz, f_out):
    """Share of the phase error that the proportional path removes in its own cycle.

    While UP is high for e seconds the ICO runs prop_step_hz fast, which moves the
    next feedback edge by e x prop_step_hz / f_out.
    """
    if f_out <= 0 or prop_step_hz <= 0:
        raise ValueError("the proportional step and the output frequency must be positive")
    return prop_step_hz / f_out


def beta_from(ki, dac_step_hz, f_out, tdc_step, t_ref=T_REF):
    """Phase per cycle that one cycle of error adds to the integral path.

    An error of e seconds reads e / tdc_step steps, moves the accumulator by
    ki / 256 codes a step and the ICO by dac_step_hz a code, which shifts every
    later feedback edge by that frequency share of one reference period.
    """
    if min(ki, dac_step_hz, f_out, tdc_step) <= 0:
        raise ValueError("ki, the DAC step, the output frequency and the TDC step must be positive")
    return (ki / 256) * (dac_step_hz / f_out) * t_ref / tdc_step


def in_step_gain(amplitude_steps):
    """Describing-function gain of the sign-only decode for a sine inside one TDC step."""
    if amplitude_steps <= 0:
        raise ValueError("amplitude must be positive")
    if amplitude_steps >= 1:
        return 1.0
    return min(4 / math.pi * IN_STEP_WEIGHT / amplitude_steps, 4 / math.pi / 8 / 0.05)


def open_loop(z, alpha, beta, latency=1):
    """L(z) = alpha / (z - 1) + beta z^(1 - latency) / (z - 1)^2.

    y[k+1] = y[k] - alpha e[k] - s[k] and s[k] = s[k-1] + beta e[k-latency],
    with e = y - x the feedback edge's delay behind the reference edge.
    """
    return alpha / (z - 1) + beta * z ** (1 - latency) / (z - 1) ** 2


def closed_loop(frequencies, alpha, beta, latency=1, t_ref=T_REF):
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * t_ref)
    gain = open_loop(z, alpha, beta, latency)
    return gain / (1 + gain)


def stable(alpha, beta, latency=1):
    """All closed-loop poles inside the unit circle."""
    # (z - 1)^2 z^(latency - 1) + alpha (z - 1) z^(latency - 1) + beta = 0
    if latency < 1:
        raise ValueError("the integral path has at least one cycle of latency")
    shift = np.zeros(latency)
    shift[0] = 1.0
    base = np.polyadd(np.polymul([1, -2, 1], shift), alpha * np.polymul([1, -1], shift))
    poles = np.roots(np.polyadd(base, [beta]))
    return bool(np.all(np.abs(poles) < 1))


def bandwidth_and_peaking(alpha, beta, latency=1, t_ref=T_REF, points=20000):
    """-3 dB frequency (Hz) and peaking (dB) of the reference-to-output phase transfer."""
    if not stable(alpha, beta, latency):
        raise ValueError(f"loop unstable at alpha {alpha:.4g}, beta {beta:.4g}, latency {latency}")
    frequencies = np.linspace(1e3, 0.5 / t_ref, points)
    magnitude = 20 * np.log10(np.abs(closed_loop(frequencies, alpha, beta, latency, t_ref)))
    below = np.nonzero(magnitude < -3.0103)[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below half the reference rate")
    index = below[0]
    f0, f1 = frequencies[index - 1], frequencies[index]
    m0, m1 = magnitude[index - 1], magnitude[index]
    corner = f0 + (-3.0103 - m0) * (f1 - f0) / (m1 - m0)
    return float(corner), float(max(0.0, magnitude.max()))


def step_response(alpha, beta, step, cycles, latency=1, before=0):
    """Per-cycle phase error e = y - x after the reference moves by step at cycle `before`.

    A positive step delays the reference, so the feedback edge is early and e
    starts at -step.
    """
    y = 0.0
    integral = 0.0
    errors = []
    for k in range(before + cycles):
        x = step if k >= before else 0.0
        errors.append(y - x)
        if k >= latency:
            integral += beta * errors[k - latency]
        y = y - alpha * errors[k] - integral
    return np.array(errors)
