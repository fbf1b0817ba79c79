"""Loop measurements"""

import math
import re

import numpy as np

from waveform import MeasureError, crossings, read_wrdata  # noqa: F401


def phase_errors(ref_edges, fb_edges, period):
    """Feedback edge minus the nearest reference edge, one per reference edge.

    Positive means the feedback is late (the reference leads, so UP is wider).
    Reference edges with no feedback edge within half a period give NaN.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    errors = np.full(ref_edges.size, np.nan)
    if fb_edges.size == 0:
        return errors
    for index, edge in enumerate(ref_edges):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors[index] = nearest - edge
    return errors


def lock_verdict(ref_edges, fb_edges, period, cycles=16, limit=40e-12, frequency_tolerance=1e-3):
    """Decide lock from the final reference cycles.

    Locked means: each of the last `cycles` reference edges has a feedback edge
    within `limit`, exactly one feedback edge falls in each of those reference
    periods, and the feedback frequency counted over them is within
    `frequency_tolerance` of the reference.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"only {ref_edges.size} reference edges, need {cycles + 1}")
    window = ref_edges[-(cycles + 1):]
    errors = phase_errors(window, fb_edges, period)
    half = period / 2
    counted = fb_edges[(fb_edges >= window[0] - half) & (fb_edges < window[-1] - half)]
    result = {
        "errors": errors,
        "mean_error": float(np.nanmean(errors)) if np.any(~np.isnan(errors)) else math.nan,
        "worst_error": float(np.nanmax(np.abs(errors))) if np.any(~np.isnan(errors)) else math.nan,
        "fb_count": int(counted.size),
    }
    in_window = bool(np.all(~np.isnan(errors)) and np.all(np.abs(errors) <= limit))
    count_ok = counted.size == cycles
    frequency_error = math.nan
    if counted.size >= 2:
        fb_period = (counted[-1] - counted[0]) / (counted.size - 1)
        ref_period = (window[-1] - window[0]) / cycles
        frequency_error = fb_period / ref_period - 1
    result["frequency_error"] = frequency_error
    result["locked"] = bool(in_window and count_ok and abs(frequency_error) <= frequency_tolerance)
    return result


def settle_cycle(errors, limit=40e-12):
    """First reference cycle from which every later error is within limit, or None."""
    errors = np.asarray(errors, dtype=float)
    bad = np.nonzero(~(np.abs(errors) <= limit))[0]
    if bad.size == 0:
        return 0
    first = int(bad[-1]) + 1
    return first if first < errors.size else None


def average_power(time, current, voltage, start, stop):
    """Mean of voltage times the current drawn from it over [start, stop].

    current is the current into the source's positive node, as ngspice reports
    it, so a supply that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window outside the simulated time")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError("power window holds fewer than two points")
    energy = np.trapezoid(-np.asarray(current)[mask] * voltage, time[mask])
    return float(energy / (time[mask][-1] - time[mask][0]))


def block_powers(time, currents, voltage, start, stop, total, tolerance=1e-3):
    """Mean power of each block from the current through its 0 V sense source.

    A sense source's current flows from the shared supply into the block, so a block
    that draws power shows a positive current. The blocks must add up to the supply's
    own power, total, within the relative tolerance.
    """
    if not currents:
        raise MeasureError("no block currents")
    powers = {name: average_power(time, -np.asarray(current, dtype=float), voltage, start, stop)
              for name, current in currents.items()}
    summed = sum(powers.values())
    if not abs(summed - total) <= tolerance * abs(total):
        raise MeasureError(f"blocks add up to {summed * 1e3:.4f} mW against {total * 1e3:.4f} mW at the supply")
    return powers


def timepoints(log_text):
    """Accepted transient timepoints from ngspice's `rusage all` output."""
    match = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    if not match:
        raise MeasureError("no 'Accepted timepoints' line in the log")
    return int(match.group(1))
