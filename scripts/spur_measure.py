#!/usr/bin/env python3
"""Reference spur measurements"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, crossings, read_wrdata  # noqa: E402,F401

ORDERS = (1, 2, 3)


def spur_dbc(beta):
    """Narrow-band sideband of a phase modulation index, relative to the carrier."""
    if not beta > 0 or not math.isfinite(beta):
        raise MeasureError(f"modulation index {beta} is not a positive number")
    return 20 * math.log10(beta / 2)


def harmonics(time, value, frequency, start, cycles, orders=ORDERS):
    """Amplitude of each harmonic of frequency over whole periods from start.

    The mean and a linear drift are fitted together with the harmonics, weighted by
    each sample's share of the window, so a slow bias drift does not leak into them.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal-length arrays of two or more points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds values that are not finite")
    if frequency <= 0 or cycles < 1:
        raise MeasureError("frequency and cycle count must be positive")
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                           f"not the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    # resample the window on the simulator's own points plus its two ends
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    if t.size < 8 * max(orders) * cycles:
        raise MeasureError(f"{t.size} points are too few for harmonic {max(orders)} over {cycles} cycles")
    weight = np.zeros_like(t)
    weight[1:] += np.diff(t) / 2
    weight[:-1] += np.diff(t) / 2

    # fit mean, drift and each harmonic
    phase = 2 * math.pi * frequency * (t - start)
    columns = [np.ones_like(t), (t - start) / (stop - start)]
    for order in orders:
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    root = np.sqrt(weight)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    return {order: float(math.hypot(solution[2 + 2 * index], solution[3 + 2 * index]))
            for index, order in enumerate(orders)}


def vctl_spurs(time, vctl, kico, f_ref, start, cycles, orders=ORDERS):
    """Spur at each harmonic of the reference from the control-node ripple and the ICO gain (Hz/V)."""
    if not kico > 0:
        raise MeasureError(f"ICO gain {kico} Hz/V is not positive")
    ripple = harmonics(time, vctl, f_ref, start, cycles, orders)
    spurs = {}
    for order, amplitude in ripple.items():
        deviation = kico * amplitude
        spurs[order] = spur_dbc(deviation / (order * f_ref))
    return spurs, ripple


def edge_modulation(edges, f_ref, orders=ORDERS):
    """Timing modulation of an edge train at harmonics of f_ref against a fitted uniform grid.

    Returns the grid period and the amplitude of each harmonic, in seconds.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times must be a list of finite numbers")
    if edges.size < 3 * (2 * len(orders) + 2):
        raise MeasureError(f"{edges.size} edges are too few for {len(orders)} harmonics")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not increasing")
    index = np.arange(edges.size, dtype=float)
    columns = [np.ones_like(index), index]
    phase = 2 * math.pi * f_ref * (edges - edges[0])
    for order in orders:
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), edges - edges[0], rcond=None)
    period = float(solution[1])
    if period <= 0:
        raise MeasureError("fitted edge period is not positive")
    amplitudes = {order: float(math.hypot(solution[2 + 2 * i], solution[3 + 2 * i])) for i, order in enumerate(orders)}
    return period, amplitudes


def edge_spurs(edges, f_ref, orders=ORDERS):
    """Spur at each harmonic of the reference from the phase modulation of the output edges."""
    period, amplitudes = edge_modulation(edges, f_ref, orders)
    return {order: spur_dbc(2 * math.pi * amplitude / period) for order, amplitude in amplitudes.items()}, period


def rising_edges(time, value, level, start, stop):
    """Rising crossings of level between start and stop."""
    edges = crossings(time, value, level, rising=True)
    return edges[(edges >= start) & (edges <= stop)]


def worst(figures):
    """Name and value of the highest spur in dBc."""
    if not figures:
        raise MeasureError("no spur figures to compare")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"spur figure {name} is {value}")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def loop_edges(path, vdd, cycles, f_ref=312.5e6):
    """Clock edges over the last whole reference cycles of a loop waveform file.

    The file holds v(ref) v(fb) i(vavdd) v(xdut.vctl) code v(xdut.clk) v(xdut.pico),
    as the loop bench writes it. The window ends at the last reference edge.
    """
    names = ["ref", "fb", "idd", "vctl", "code", "clk", "pico"]
    time, data = read_wrdata(path, names)
    ref = crossings(time, data["ref"], vdd / 2)
    if ref.size < cycles + 1:
        raise MeasureError(f"{path}: {ref.size} reference edges, fewer than {cycles + 1}")
    stop = ref[-1]
    start = stop - cycles / f_ref
    return rising_edges(time, data["clk"], vdd / 2, start, stop), start, stop


def loop_skew(path, vdd, cycles):
    """Mean of fb minus ref at the PFD over the last whole reference cycles of a loop waveform."""
    time, data = read_wrdata(path, ["ref", "fb", "idd", "vctl", "code", "clk", "pico"])
    ref = crossings(time, data["ref"], vdd / 2)
    fb = crossings(time, data["fb"], vdd / 2)
    if ref.size < cycles + 1 or fb.size == 0:
        raise MeasureError(f"{path}: too few reference or feedback edges")
    window = ref[-cycles:]
    nearest = np.array([fb[np.argmin(np.abs(fb - edge))] for edge in window])
    return float(np.mean(nearest - window))


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference spur of the clock edges in a loop waveform")
    parser.add_argument("waveform")
    parser.add_argument("--vdd", type=float, default=0.70)
    parser.add_argument("--cycles", type=int, default=16)
    arguments = parser.parse_args(argv)

    # read the edges of the last held cycles
    print(f"reading {arguments.waveform}", flush=True)
    edges, start, stop = loop_edges(arguments.waveform, arguments.vdd, arguments.cycles)
    print(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns, {edges.size} clock edges", flush=True)

    # fit the grid and the reference-rate modulation
    period, amplitudes = edge_modulation(edges, 312.5e6)
    spurs = {order: spur_dbc(2 * math.pi * amplitude / period) for order, amplitude in amplitudes.items()}
    print(f"grid_frequency_ghz = {1e-9 / period:.6f}")
    print(f"skew_ps = {loop_skew(arguments.waveform, arguments.vdd, arguments.cycles) * 1e12:.2f}")
    for order in ORDERS:
        print(f"edge_modulation_k{order}_ps = {amplitudes[order] * 1e12:.4f}")
        print(f"spur_k{order}_dbc = {spurs[order]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"spur_measure: {error}")
