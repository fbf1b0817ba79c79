"""Static phase error measurements"""

import numpy as np

from waveform import MeasureError, crossings, read_wrdata  # noqa: F401


class UnbracketedError(MeasureError):
    """The skews lie on one side of the zero."""


def _finite(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not a list")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def edge_skews(ref_edges, fb_edges, expected, window):
    """Feedback edge minus reference edge at each expected reference edge.

    Each expected time must have exactly one reference edge and one feedback edge
    within window of it. Positive means the feedback is late, as in the loop bench.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    skews = []
    for moment in _finite(expected, "expected edges"):
        ref = ref_edges[np.abs(ref_edges - moment) <= window]
        fb = fb_edges[np.abs(fb_edges - moment) <= window]
        if ref.size != 1 or fb.size != 1:
            raise MeasureError(f"{ref.size} reference and {fb.size} feedback edges near {moment:.4e} s")
        skews.append(float(fb[0] - ref[0]))
    return np.array(skews)


def mean_by_point(points, values):
    """Mean decoded value for each point index; returns sorted indices and means."""
    points = np.asarray(points)
    values = _finite(values, "decoded values")
    if points.shape != values.shape:
        raise MeasureError(f"{points.size} point indices for {values.size} decoded values")
    keys = np.unique(points)
    return keys, np.array([values[points == key].mean() for key in keys])


def zero_skew(skews, means):
    """Skew at which the mean decoded value crosses zero, linear between neighbours.

    The mean must rise through zero exactly once. A mean that falls through zero
    means a swapped sign, and a range that does not bracket zero gives no answer.
    """
    skews = _finite(skews, "skews")
    means = _finite(means, "mean decoded values")
    if skews.size != means.size:
        raise MeasureError(f"{skews.size} skews for {means.size} mean values")
    if skews.size < 2:
        raise MeasureError("a zero needs two or more skews")
    order = np.argsort(skews, kind="stable")
    x, y = skews[order], means[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two points share one skew")

    # Collect the crossings in each direction
    rising, falling = [], []
    for index in range(x.size - 1):
        a, b = y[index], y[index + 1]
        if a < 0 <= b or a <= 0 < b:
            rising.append(x[index] - a * (x[index + 1] - x[index]) / (b - a))
        elif a > 0 >= b or a >= 0 > b:
            falling.append(x[index] - a * (x[index + 1] - x[index]) / (b - a))
    if falling:
        raise MeasureError(f"the mean decoded value falls through zero near {falling[0]:.4e} s")
    if not rising:
        raise UnbracketedError("the mean decoded value does not cross zero inside the skews")
    if len(rising) > 1 and np.ptp(rising) > 0:
        raise MeasureError(f"the mean decoded value crosses zero {len(rising)} times")
    return float(rising[0])


def bracket(skews, means, zero):
    """Width of the pair of neighbouring skews that holds the zero."""
    skews = np.sort(_finite(skews, "skews"))
    below, above = skews[skews <= zero], skews[skews >= zero]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the zero lies outside the skews")
    return float(above[0] - below[-1])


def worst(values):
    """Largest magnitude and its index."""
    values = _finite(values, "offsets")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def spread(values):
    """Mean and sample standard deviation."""
    values = _finite(values, "offsets")
    if values.size < 2:
        raise MeasureError("a spread needs two or more values")
    return float(values.mean()), float(values.std(ddof=1))


def same_draws(first, second):
    """True when two sets of device draws agree exactly; both map device to value."""
    if not first or not second:
        raise MeasureError("no device draws to compare")
    if set(first) != set(second):
        raise MeasureError("the runs printed different devices")
    return all(first[name] == second[name] for name in first)


def initial_solution(text):
    """Node voltages from the table that ngspice prints as a transient's initial solution.

    Device-internal nodes and branch currents (names with #) are left out. A log without
    the table, or a table with a line that is not a name and a number, is refused.
    """
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
        header = next(index for index in range(start + 1, len(lines))
                      if lines[index].split()[:2] == ["Node", "Voltage"])
    except StopIteration:
        raise MeasureError("the log holds no initial transient solution") from None
    values = {}
    for line in lines[header + 2:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2:
            raise MeasureError(f"initial solution line is garbled: {line.strip()!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"initial solution line is garbled: {line.strip()!r}") from None
        if "#" not in fields[0]:
            values[fields[0]] = value
    if not values:
        raise MeasureError("the initial transient solution is empty")
    return values
