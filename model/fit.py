"""Physical fits of the ICO and the TDC ring"""

import math

import numpy as np

ICO_NAMES = ("scale", "power", "dac_share", "band_share", "band_power")


class FitError(ValueError):
    pass


def ico_current(params, irange, code, drive=0, kp=0):
    """Control current in base units: base and DAC scale with irange, the prop unit does not."""
    units = 2.0 + irange
    prop = 0.0
    if drive > 0:
        prop = kp * params.get("prop_up_share", 0.0)
    elif drive < 0:
        prop = -kp * params.get("prop_down_share", 0.0)
    return units * (1.0 + params["dac_share"] * code) + prop


def ico_frequency(params, irange, band, code, drive=0, kp=0):
    current = ico_current(params, irange, code, drive, kp)
    if current <= 0:
        return 0.0
    load = (1.0 + params["band_share"] * (15 - band)) ** params["band_power"]
    return params["scale"] * current ** params["power"] / load


def _check_points(points):
    if len(points) < len(ICO_NAMES) + 1:
        raise FitError(f"{len(points)} ICO points, need at least {len(ICO_NAMES) + 1}")
    for point in points:
        for key in ("irange", "band", "code", "f"):
            if key not in point:
                raise FitError(f"ICO point without {key}: {point}")
        value = point["f"]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FitError(f"bad ICO frequency {value!r}")
        if not (0 <= point["irange"] <= 7 and 0 <= point["band"] <= 15 and 0 <= point["code"] <= 1023):
            raise FitError(f"code out of range: {point}")


def _residuals(vector, points):
    params = dict(zip(ICO_NAMES, vector))
    out = []
    for point in points:
        f = ico_frequency(params, point["irange"], point["band"], point["code"], point.get("drive", 0),
                          point.get("kp", 0))
        out.append(math.log(max(f, 1e-3)) - math.log(point["f"]))
    return np.array(out)


def fit_ico(points, iterations=200, start=None):
    """Least squares on log frequency (Levenberg-Marquardt, numeric Jacobian)."""
    _check_points(points)
    reference = points[0]
    if start is None:
        start = {"scale": 1.0, "power": 1.0, "dac_share": 5e-4, "band_share": 0.1, "band_power": 1.0}
        start["scale"] = reference["f"] / ico_frequency(start, reference["irange"], reference["band"],
                                                        reference["code"])
    vector = np.array([start[name] for name in ICO_NAMES])
    damping = 1e-3
    cost = float(np.sum(_residuals(vector, points) ** 2))
    for _ in range(iterations):
        residual = _residuals(vector, points)
        jacobian = np.empty((residual.size, vector.size))
        for index in range(vector.size):
            delta = 1e-6 * max(abs(vector[index]), 1e-6)
            moved = vector.copy()
            moved[index] += delta
            jacobian[:, index] = (_residuals(moved, points) - residual) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = vector + step
        trial_cost = float(np.sum(_residuals(trial, points) ** 2))
        if trial_cost < cost:
            vector, cost = trial, trial_cost
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(step / np.maximum(np.abs(vector), 1e-12))) < 1e-9:
                break
        else:
            damping *= 5
    params = dict(zip(ICO_NAMES, (float(value) for value in vector)))
    if params["scale"] <= 0 or params["power"] <= 0:
        raise FitError(f"the ICO fit did not converge: {params}")
    params["rms_error_pct"] = 100 * math.sqrt(cost / len(points))
    return params


def current_for(params, irange, band, frequency):
    """Control current (base units) at which the fitted law gives this frequency."""
    load = (1.0 + params["band_share"] * (15 - band)) ** params["band_power"]
    return (frequency * load / params["scale"]) ** (1.0 / params["power"])


def fit_prop(params, irange, band, code, kp, f_up, f_down):
    """Prop unit currents of the source and the sink, from the frequencies with UP or DN held."""
    if not f_down < ico_frequency(params, irange, band, code) < f_up:
        raise FitError("UP and DN do not move the ICO frequency in opposite directions")
    rest = ico_current(params, irange, code)
    params = dict(params)
    params["prop_up_share"] = (current_for(params, irange, band, f_up) - rest) / kp
    params["prop_down_share"] = (rest - current_for(params, irange, band, f_down)) / kp
    return params


def held_out_error(params, points):
    """Largest relative frequency error at points that the fit did not see, in percent."""
    _check_points(points + [points[0]] * len(ICO_NAMES))
    worst = 0.0
    for point in points:
        f = ico_frequency(params, point["irange"], point["band"], point["code"], point.get("drive", 0),
                          point.get("kp", 0))
        error = 100 * (f / point["f"] - 1)
        if abs(error) > abs(worst):
            worst = error
    return worst


def codes_for(params, target, dac_centre=512):
    """irange and band that put the target nearest the DAC centre, then the DAC code."""
    best = None
    for irange in range(8):
        for band in range(16):
            low = ico_frequency(params, irange, band, 0)
            high = ico_frequency(params, irange, band, 1023)
            if not low <= target <= high:
                continue
            code = solve_code(params, irange, band, target)
            score = abs(code - dac_centre)
            if best is None or score < best[0]:
                best = (score, irange, band, code)
    if best is None:
        raise FitError(f"no irange and band reach {target / 1e9:.3f} GHz")
    return best[1], best[2], best[3]


def solve_code(params, irange, band, target):
    low, high = 0.0, 1023.0
    for _ in range(40):
        middle = (low + high) / 2
        if ico_frequency(params, irange, band, middle) < target:
            low = middle
        else:
            high = middle
    return int(round((low + high) / 2))


def fit_ring(steps):
    """Ring rate 1/step = rate(range) x (1 + slope x trim); steps maps (range, trim) to seconds."""
    if not steps:
        raise FitError("no ring step was measured")
    for key, step in steps.items():
        if not isinstance(step, float) or not math.isfinite(step) or not 1e-12 < step < 1e-9:
            raise FitError(f"bad ring step at {key}: {step!r}")
    ranges = sorted({key[0] for key in steps})
    swept = [key for key in steps if key[0] == ranges[0]]
    if len(swept) < 2:
        raise FitError("the trim sweep needs two codes at one range")
    trims = np.array([key[1] for key in swept], dtype=float)
    rates = np.array([1 / steps[key] for key in swept])
    slope, offset = np.polyfit(trims, rates, 1)
    if slope <= 0:
        raise FitError("the ring rate does not rise with the trim code")
    trim_slope = slope / offset
    rate = {}
    for index in ranges:
        points = [(trim, step) for (range_code, trim), step in steps.items() if range_code == index]
        rate[index] = float(np.mean([1 / step / (1 + trim_slope * trim) for trim, step in points]))
    return {"trim_slope": float(trim_slope), "rate": rate}


def ring_step(ring, range_code, trim):
    rates = {int(key): value for key, value in ring["rate"].items()}
    below = [key for key in rates if key <= range_code]
    chosen = max(below) if below else min(rates)
    return 1.0 / (rates[chosen] * (1 + ring["trim_slope"] * trim))
