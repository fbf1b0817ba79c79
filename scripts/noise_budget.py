#!/usr/bin/env python3
"""Closed-loop phase-noise budget"""

# Conventions: S_phi is the one-sided phase PSD (rad^2/Hz) and L(f) = S_phi / 2 is the
# single-sideband phase noise, so the rms jitter is sqrt(2 x integral of L(f) df) / (2 pi f_out).

import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import loop_equations as eq  # noqa: E402

F_LOW = 1e4
F_HIGH = 1e8
TDC_STEP = 20e-12
BETA_TARGET = 1.1e-3
GRID_POINTS = 400
SHARE_GROUPS = {"ico": ("ring", "ico_sources"), "prop": ("prop",), "bias_dac": ("bias_core", "bias_filter", "dac"),
                "tdc": ("tdc",), "pfd_edge": ("pfd_edge",), "clock_edge": ("restore_edge", "outbuf_edge")}

# transfer of each source to the output: oscillator-side sources and the restorer, which
# clocks the divider, through 1 - H; PFD edges like reference jitter through H; the output
# buffer after the loop, directly
TRANSFERS = {"ring": "rejection", "ico_sources": "rejection", "bias_core": "rejection", "bias_filter": "rejection",
             "dac": "rejection", "prop": "rejection", "restore_edge": "rejection", "pfd_edge": "tracking",
             "outbuf_edge": "direct"}
SOURCES = tuple(TRANSFERS)
LOOP_KEYS = ("f_out", "alpha", "ki", "dac_step", "tdc_step")


class BudgetError(ValueError):
    """An input of the budget is missing or unreadable."""


# Integration

def integrated_jitter(frequencies, ssb, f_low=F_LOW, f_high=F_HIGH, f_out=5e9):
    """rms jitter (s) of a single-sideband L(f) in 1/Hz, integrated from f_low to f_high."""
    frequencies = np.asarray(frequencies, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequencies.shape != ssb.shape or frequencies.size < 2:
        raise BudgetError("frequency and L(f) must be equal-length arrays of two or more points")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] > f_low or frequencies[-1] < f_high:
        raise BudgetError("frequencies must rise and cover the integration band")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise BudgetError("L(f) must be finite and not negative")
    grid = np.geomspace(f_low, f_high, 4000)
    level = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(ssb, 1e-300))))
    area = np.trapezoid(level * grid, np.log(grid))
    return math.sqrt(2 * area) / (2 * math.pi * f_out)


# ISF from kicks

def kick_shifts(edges, quiet, kick_times, window_ends, start, period):
    """Phase advance (rad) that each kick leaves, from the kicked copy's edges against the quiet copy's.

    A kick's window runs from the end of the one before (or `start`) to its own end. The
    difference over the last cycle and a half before the kick is the reference, and the
    difference from a cycle and a half before the window's end up to the next kick, once the
    ring and vctl have settled, is the shifted one.
    """
    edges = np.asarray(edges, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    window_ends = np.asarray(window_ends, dtype=float)
    if edges.size < 8 or quiet.size < 8 or kick_times.size == 0 or period <= 0:
        raise BudgetError("too few crossings, no kicks or no period")
    if window_ends.shape != kick_times.shape:
        raise BudgetError("every kick needs the end of its window")
    window_starts = np.concatenate(([start], window_ends[:-1]))
    if np.any(window_ends <= window_starts) or np.any(kick_times < window_starts - 0.5 * period) or \
            np.any(kick_times >= window_ends - 1.5 * period):
        raise BudgetError("kicks and windows out of order")

    def lag(times):
        nearest = quiet[np.clip(np.searchsorted(quiet, times), 1, quiet.size - 1)]
        earlier = quiet[np.clip(np.searchsorted(quiet, times) - 1, 0, quiet.size - 1)]
        pick = np.where(np.abs(times - nearest) < np.abs(times - earlier), nearest, earlier)
        return times - pick

    shifts = []
    for index, kick in enumerate(kick_times):
        window_start, window_end = window_starts[index], window_ends[index]
        following = kick_times[index + 1] if index + 1 < kick_times.size else window_end + 0.9 * period
        before = edges[(edges >= window_start - 1.5 * period) & (edges < kick)]
        after = edges[(edges >= window_end - 1.5 * period) & (edges < min(following, window_end + 0.9 * period))]
        if before.size < 1 or after.size < 1:
            raise BudgetError(f"kick {index} has too few crossings around it")
        delay = float(np.mean(lag(after)) - np.mean(lag(before)))
        shifts.append(-2 * math.pi * delay / period)
    return np.array(shifts)


def kick_phase(edges, start):
    """Phase (0 to 1) of a kick after the last rising crossing of its own copy, in median periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise BudgetError("too few crossings to place a kick")
    before = edges[edges <= start]
    if before.size == 0:
        raise BudgetError("a kick precedes every crossing")
    period = float(np.median(np.diff(edges)))
    return ((start - before[-1]) / period) % 1.0


def isf_table(kicks, shifts):
    """Gamma (rad/C) against phase from kicks given as (node, charge, phase) and their shifts."""
    if not kicks or len(kicks) != len(shifts):
        raise BudgetError("every kick needs its shift")
    phases = [phase for _, _, phase in kicks]
    gains = [shift / charge for (_, charge, _), shift in zip(kicks, shifts)]
    order = np.argsort(phases)
    phase = np.array(phases)[order]
    gain = np.array(gains)[order]
    return {"phase": phase, "gamma": gain, "rms": float(np.sqrt(np.mean(gain ** 2))) * 1e-15,
            "mean": float(np.mean(gain)) * 1e-15}


def gamma_at(isf, phases):
    """Periodic linear interpolation of the ISF."""
    phase = np.concatenate([isf["phase"] - 1, isf["phase"], isf["phase"] + 1])
    gamma = np.tile(isf["gamma"], 3)
    return np.interp(np.asarray(phases, dtype=float) % 1.0, phase, gamma)


def linearity(kicks, shifts, isf):
    """Gamma of a double kick on op0 over the swept Gamma at the same phase, where the sweep is largest."""
    best = None
    for (node, charge, phase), shift in zip(kicks, shifts):
        if node != "op0":
            continue
        swept = float(gamma_at(isf, phase))
        if swept != 0 and (best is None or abs(swept) > abs(best[0])):
            best = (swept, shift / charge)
    if best is None:
        raise BudgetError("no double kick for the linearity check")
    return best[1] / best[0]


# Noise of held bias points

def read_noise_raw(path):
    """Vectors of an ngspice ASCII raw file of one noise spectrum."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    names, values, count, points = [], [], None, None
    mode = None
    for line in lines:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            mode = "names"
        elif line.startswith("Values:"):
            mode = "values"
        elif mode == "names" and line.strip():
            names.append(line.split()[1])
        elif mode == "values" and line.strip():
            try:
                values.append(float(line.split()[-1]))
            except ValueError as error:
                raise BudgetError(f"{path}: {error}") from error
    if not names or count is None or points is None or len(names) != count or len(values) != count * points:
        raise BudgetError(f"{path} is not a complete noise spectrum")
    table = np.array(values).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name.lower(), table[:, index])
    if "frequency" not in vectors:
        raise BudgetError(f"{path} has no frequency vector")
    return vectors


def device_noise(vectors):
    """Current noise PSD (A^2/Hz) of each device at the sensed output, by instance name."""
    totals = {}
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name[len("onoise_"):]] = vectors[name] ** 2
    if not totals:
        raise BudgetError("no device contributions in the noise spectrum")
    return totals


def ring_group(device, node="op0"):
    """pmos ring and latch devices of the node return through vctl; every other device through vss."""
    leaf = device.split(".")[-1]
    if leaf in (f"nring_{node}_p", f"nlatch_{node}_p"):
        return "pmos"
    return "nmos"


def control_group(device, filters=()):
    """Source group of a device at vctl; `filters` names the pico filter's resistors."""
    parts = device.split(".")
    if device in filters:
        return "bias_filter"
    if any(part == "xbias" for part in parts):
        return "bias_core"
    if any(part == "xdac" for part in parts):
        return "dac"
    if any(part == "xprop" for part in parts):
        return "prop"
    if any(part == "xico" for part in parts):
        leaf = parts[-1]
        if leaf.startswith(("nbase", "nrange", "nsel", "nen")):
            return "ico_sources"
        return "ring"
    return "other"


def cyclostationary(frequencies, gamma, spectra):
    """(2 pi f)^2 S_phi of one source group at one node.

    gamma: Gamma (rad/C) at each held instant; spectra: PSD (A^2/Hz) at each instant and frequency.
    Noise near baseband converts through the cycle mean of Gamma x sqrt(S), which carries the
    flicker; white noise near the harmonics adds the rest of the mean of Gamma^2 x S.
    """
    gamma = np.asarray(gamma, dtype=float)[:, None]
    spectra = np.asarray(spectra, dtype=float)
    white = spectra[:, -1:]
    baseband = np.mean(gamma * np.sqrt(spectra), axis=0) ** 2
    harmonics = np.mean(gamma ** 2 * white) - np.mean(gamma * np.sqrt(white)) ** 2
    return baseband + max(float(harmonics), 0.0)


def source_spectra(isf, gamma_vctl, nodes, idle, on, kico, duty, ring_nodes, filters=()):
    """Free-running one-sided S_phi (rad^2/Hz) of each oscillator-side source against frequency."""
    frequencies = nodes[0]["frequency"]
    count = len(nodes)
    gamma = gamma_at(isf, np.arange(count) / count)
    groups = {"nmos": np.zeros((count, frequencies.size)), "pmos": np.zeros((count, frequencies.size))}
    for index, vectors in enumerate(nodes):
        for device, psd in device_noise(vectors).items():
            groups[ring_group(device)][index] += psd
    omega = 2 * np.pi * frequencies
    ring = (cyclostationary(frequencies, gamma, groups["nmos"])
            + cyclostationary(frequencies, gamma - gamma_vctl, groups["pmos"])) * len(ring_nodes) / omega ** 2
    spectra = {"frequency": frequencies, "ring": ring}

    control = {}
    for state, vectors in (("idle", idle), ("on", on)):
        sums = {}
        for device, psd in device_noise(vectors).items():
            group = control_group(device, filters)
            sums[group] = sums.get(group, 0) + psd
        control[state] = sums
    if filters and "bias_filter" not in control["idle"]:
        raise BudgetError(f"no noise from the pico filter ({', '.join(filters)}) in the vctl spectrum")
    for group in ("ico_sources", "bias_core", "bias_filter", "dac", "prop"):
        psd = control["idle"].get(group, np.zeros_like(frequencies))
        if group == "prop":
            psd = duty * control["on"].get(group, psd) + (1 - duty) * psd
        spectra[group] = kico ** 2 * psd / frequencies ** 2
    return spectra


# Loop shaping

def loop_transfer(frequencies, loop):
    beta = eq.beta_from(loop["ki"], loop["dac_step"], loop["f_out"], loop["tdc_step"])
    alpha = loop["alpha"]
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * eq.T_REF)
    gain = eq.open_loop(z, alpha, beta)
    closed = gain / (1 + gain)
    integral = beta / (z - 1) ** 2 / (1 + gain)
    return alpha, beta, closed, integral


def tdc_spectrum(frequencies, loop, integral):
    """One-sided output S_phi of a uniform TDC quantisation error added to the integral path only."""
    variance = loop["tdc_step"] ** 2 / 12
    timing = 2 * variance * eq.T_REF * np.abs(integral) ** 2
    return (2 * np.pi * loop["f_out"]) ** 2 * timing


def run_budget(spectra, loop, path=None):
    """Closed-loop L(f) by source, jitter and shares; writes the CSV when a path is given."""
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise BudgetError(f"loop parameters missing: {', '.join(missing)}")
    grid = np.geomspace(F_LOW, F_HIGH, GRID_POINTS)
    frequencies = np.asarray(spectra["frequency"], dtype=float)
    alpha, beta, closed, integral = loop_transfer(grid, loop)
    shaping = {"rejection": np.abs(1 - closed) ** 2, "tracking": np.abs(closed) ** 2, "direct": np.ones(grid.size)}
    closed_ssb, free_ssb = {}, {}
    for name, transfer in TRANSFERS.items():
        if name not in spectra:
            raise BudgetError(f"source {name} missing")
        values = np.asarray(spectra[name], dtype=float)
        if values.shape != frequencies.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise BudgetError(f"source {name} is not a finite, non-negative spectrum on the frequency grid")
        level = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(values, 1e-300))))
        free_ssb[name] = level / 2
        closed_ssb[name] = level * shaping[transfer] / 2
    closed_ssb["tdc"] = tdc_spectrum(grid, loop, integral) / 2
    total = sum(closed_ssb.values())
    jitter = integrated_jitter(grid, total, f_out=loop["f_out"])
    variances = {name: integrated_jitter(grid, level, f_out=loop["f_out"]) ** 2 for name, level in closed_ssb.items()}
    shares = {group: 100 * sum(variances[name] for name in names) / jitter ** 2 for group, names in SHARE_GROUPS.items()}
    bandwidth, peaking = eq.bandwidth_and_peaking(alpha, beta)
    if path:
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            names = list(closed_ssb)
            writer.writerow(["frequency_hz"] + [f"{name}_dbc_hz" for name in names] + ["total_dbc_hz"]
                            + [f"{name}_free_dbc_hz" for name in SOURCES])
            for index, f in enumerate(grid):
                row = [f"{f:.6g}"] + [f"{10 * math.log10(closed_ssb[name][index] + 1e-300):.3f}" for name in names]
                row.append(f"{10 * math.log10(total[index]):.3f}")
                row += [f"{10 * math.log10(free_ssb[name][index] + 1e-300):.3f}" for name in SOURCES]
                writer.writerow(row)
    return {"jitter_ps": jitter * 1e12, "shares": shares, "alpha": alpha, "beta": beta,
            "bandwidth_hz": bandwidth, "peaking_db": peaking,
            "source_shares": {name: 100 * value / jitter ** 2 for name, value in variances.items()},
            "jitter_by_source_ps": {name: math.sqrt(value) * 1e12 for name, value in variances.items()}}


# Files

def write_sources(spectra, loop, path):
    with open(path, "w", newline="") as handle:
        for key in LOOP_KEYS:
            handle.write(f"# {key} = {float(loop[key])!r}\n")
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + list(SOURCES))
        for index, f in enumerate(spectra["frequency"]):
            writer.writerow([f"{f:.8g}"] + [f"{spectra[name][index]:.8g}" for name in SOURCES])


def read_sources(path):
    """Free-running S_phi by source and the loop parameters, as write_sources leaves them."""
    loop, rows = {}, []
    try:
        with open(path) as handle:
            for line in handle:
                if line.startswith("#"):
                    key, equal, value = line[1:].partition("=")
                    if not equal:
                        raise BudgetError(f"{path}: unreadable parameter line {line.strip()!r}")
                    loop[key.strip()] = float(value)
                elif line.strip():
                    rows.append(line.strip())
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    if not rows:
        raise BudgetError(f"{path} holds no spectrum")
    header = rows[0].split(",")
    if header[0] != "frequency_hz" or any(name not in header for name in SOURCES):
        raise BudgetError(f"{path}: header {rows[0]!r} lacks a source")
    try:
        table = np.array([[float(value) for value in row.split(",")] for row in rows[1:]])
    except ValueError as error:
        raise BudgetError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise BudgetError(f"{path}: ragged or short table")
    spectra = {name: table[:, index] for index, name in enumerate(header)}
    spectra["frequency"] = spectra.pop("frequency_hz")
    return spectra, loop


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: noise_budget.py noise_sources.csv [phase_noise.csv]")
    print(f"reading {argv[1]}", flush=True)
    spectra, loop = read_sources(argv[1])
    result = run_budget(spectra, loop, argv[2] if len(argv) == 3 else None)
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    for name, share in result["shares"].items():
        print(f"noise_share_{name}_pct = {share:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BudgetError as error:
        raise SystemExit(f"noise_budget: {error}")
