"""Bias currents over mismatch seeds"""

import math
import re

from waveform import MeasureError

__all__ = ["MeasureError", "read_values", "spread", "supply_pct"]

VALUE = re.compile(r"^\s*([\w.()\[\]@#:]+)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """Values that ngspice printed as `name = number`, for each requested name.

    A name that is missing, printed twice with different values, or not a finite
    number fails, so that a run that stopped early never reads as zero.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in (wanted.lower() for wanted in names):
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{name}: not a number: {match.group(2)}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{name}: not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{name}: printed twice with different values")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def spread(figures, nominal):
    """Sigma and extremes of a mapping of seed to current, against the mismatch-free current.

    sigma_pct is the sample standard deviation (n - 1) in percent of nominal; the
    extremes are returned with their seeds, in the unit of the figures and in
    percent away from nominal.
    """
    if len(figures) < 2:
        raise MeasureError(f"{len(figures)} seeds, at least 2 needed")
    values = {seed: float(value) for seed, value in figures.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a seeded current is not finite")
    if not (math.isfinite(nominal) and nominal > 0):
        raise MeasureError(f"mismatch-free current {nominal} is not a positive number")
    if any(value <= 0 for value in values.values()):
        raise MeasureError("a seeded current is not positive")
    mean = sum(values.values()) / len(values)
    variance = sum((value - mean) ** 2 for value in values.values()) / (len(values) - 1)
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return {
        "sigma_pct": 100.0 * math.sqrt(variance) / nominal,
        "mean": mean,
        "min": values[low],
        "min_seed": low,
        "min_pct": 100.0 * (values[low] / nominal - 1.0),
        "max": values[high],
        "max_seed": high,
        "max_pct": 100.0 * (values[high] / nominal - 1.0),
    }


def supply_pct(base, stepped, step):
    """Current change in percent for a 10 mV supply step, from a step of `step` volts."""
    if not (math.isfinite(base) and base > 0 and math.isfinite(stepped) and stepped > 0):
        raise MeasureError(f"currents {base} and {stepped} must be positive numbers")
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"supply step {step} must be a positive number")
    return 100.0 * (stepped / base - 1.0) * 0.01 / step
