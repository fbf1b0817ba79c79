"""Waveform reading"""

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written as `wrdata FILE v1 v2 ...`.

    wrdata writes a time column before every vector, so a file with n vectors
    has 2n columns per row.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]}") from error
        if len(values) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal-length arrays of two or more points")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
