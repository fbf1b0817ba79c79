#!/usr/bin/env python3
"""Closed-loop logic bench"""

import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from benchlib import Bench  # noqa: E402
from sim import logic_sources  # noqa: E402

MODEL_SOURCES = [os.path.join(ROOT, "model", "sv", name)
                 for name in ("lanclk_edges.sv", "tdc_model.sv", "lanclk_model.sv", "tb_logic.sv")]
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_{corner}.args")
REFERENCE_HZ = 312.5e6
NUMBER = r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?|[-+]?inf|nan"


class LogicBenchError(RuntimeError):
    pass


def read_params(path):
    """Plusargs of one fitted corner, in file order."""
    if not os.path.exists(path):
        raise LogicBenchError(f"no model parameters in {path}")
    params = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = re.fullmatch(r"\+(\w+)=(\S+)", line)
            if not match:
                raise LogicBenchError(f"garbled parameter line in {path}: {line[:60]}")
            params[match.group(1)] = float(match.group(2))
    needed = ["ico_scale", "ico_power", "ico_dac_share", "ico_band_share", "ico_band_power", "tdc_trim_slope"]
    needed += [f"tdc_rate{code}" for code in range(4)]
    missing = [name for name in needed if name not in params]
    if missing:
        raise LogicBenchError(f"{path} lacks {', '.join(missing)}")
    return params


def ico_frequency(params, irange, band, code=512):
    """ICO frequency from the fitted law with no proportional current."""
    current = (2 + irange) * (1 + params["ico_dac_share"] * code)
    load = (1 + params["ico_band_share"] * (15 - band)) ** params["ico_band_power"]
    return params["ico_scale"] * current ** params["ico_power"] / load


def search_result(params, target):
    """irange and lower band that the successive approximation settles on at DAC mid-scale."""
    irange = max([r for r in range(8) if ico_frequency(params, r, 8) <= target] or [0])
    band = max([b for b in range(16) if ico_frequency(params, irange, b) <= target] or [0])
    return irange, min(band, 14)


def midway_scale(params, ratio):
    """ICO scale that puts the target midway, in log frequency, between two bands."""
    target = ratio * REFERENCE_HZ
    scaled = dict(params)
    for _ in range(6):
        irange, band = search_result(scaled, target)
        middle = math.sqrt(ico_frequency(scaled, irange, band) * ico_frequency(scaled, irange, band + 1))
        scaled["ico_scale"] *= target / middle
    return scaled["ico_scale"]


def unreachable_scale(params, ratio, fast):
    """ICO scale that leaves the target a quarter beyond the bank's end at mid-scale."""
    target = ratio * REFERENCE_HZ
    if fast:
        return params["ico_scale"] * 1.25 * target / ico_frequency(params, 0, 0)
    return params["ico_scale"] * target / 1.25 / ico_frequency(params, 7, 15)


def ring_scale(params, fast):
    """Ring rate factor that no range and trim can calibrate."""
    period = 1 / REFERENCE_HZ
    rates = [params[f"tdc_rate{code}"] for code in range(4)]
    if fast:
        return 200 / (period * min(rates))
    return 0.8 * 152 / (period * max(rates) * (1 + 31 * params["tdc_trim_slope"]))


def plan():
    """Every run of the bench: name, corner, settings and parameter overrides."""
    runs = []
    corners = {corner: read_params(PARAMS.format(corner=corner)) for corner in ("tt", "ss", "ff")}
    tt = corners["tt"]

    # Start cold at each corner and N
    for corner in ("tt", "ss", "ff"):
        for n_sel in range(3):
            runs.append((f"cold_{corner}_n{8 + 4 * n_sel}", corner, {"case": "cold", "n_sel": n_sel}, {}))

    # Sweep the ring speed through calibration
    for corner in ("tt", "ss", "ff"):
        runs.append((f"sweep_{corner}", corner, {"case": "sweep", "sweep_points": 40}, {}))

    # Place the target midway between two bands
    for corner in ("tt", "ss"):
        for n_sel in range(3):
            scale = midway_scale(corners[corner], 8 + 4 * n_sel)
            runs.append((f"midway_{corner}_n{8 + 4 * n_sel}", corner, {"case": "cold", "n_sel": n_sel},
                         {"ico_scale": scale}))

    # Make calibration fail
    for label, fast in (("slow", False), ("fast", True)):
        factor = ring_scale(tt, fast)
        runs.append((f"cal_fail_{label}", "tt", {"case": "cal_fail", "n_sel": 2},
                     {f"tdc_rate{code}": tt[f"tdc_rate{code}"] * factor for code in range(4)}))

    # Put the target out of reach
    runs.append(("no_band_fast_n8", "tt", {"case": "no_band", "n_sel": 0},
                 {"ico_scale": unreachable_scale(tt, 8, fast=True)}))
    runs.append(("no_band_slow_n16", "tt", {"case": "no_band", "n_sel": 2},
                 {"ico_scale": unreachable_scale(tt, 16, fast=False)}))

    # Lose the reference in lock and at power-up
    runs.append(("ref_loss", "tt", {"case": "ref_loss", "n_sel": 2}, {}))
    runs.append(("no_ref", "tt", {"case": "no_ref", "n_sel": 2}, {}))

    # Stop the feedback in the range search, band search, trim and lock
    for state in (3, 4, 5, 7):
        runs.append((f"fb_stop_state{state}", "tt", {"case": "fb_stop", "n_sel": 2, "stop_state": state}, {}))

    # Swing the temperature in lock
    for n_sel in range(3):
        runs.append((f"swing_tt_n{8 + 4 * n_sel}", "tt", {"case": "swing", "n_sel": n_sel}, {}))
    runs.append(("swing_ss_midway_n16", "ss", {"case": "swing", "n_sel": 2},
                 {"ico_scale": midway_scale(corners["ss"], 16)}))

    # Triple that drift, as supply and temperature together can move the ICO
    runs.append(("swing_wide_ss_midway_n16", "ss", {"case": "swing", "n_sel": 2, "drift_gain": 3},
                 {"ico_scale": midway_scale(corners["ss"], 16)}))

    # Access the registers and restart
    runs.append(("registers", "tt", {"case": "registers", "n_sel": 2}, {}))
    runs.append(("restart_n16_to_n12", "tt", {"case": "restart", "n_sel": 2}, {}))
    return runs, corners


def parse(text):
    """Checks, failures, assertion failures, misses and figures of one run's log."""
    result = {"case": None, "checks": None, "failures": None, "assertion_failures": None, "end": False,
              "misses": [], "assertions": [], "figures": {}}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key == "lanclk_checks:":
            result["assertions"].append(line.strip())
        elif key == "miss":
            result["misses"].append(line[5:].strip())
        elif key == "case" and len(fields) >= 2:
            result["case"] = fields[1]
        elif key in ("checks", "failures", "assertion_failures"):
            if len(fields) != 2 or not re.fullmatch(r"\d+", fields[1]):
                raise LogicBenchError(f"garbled count: {line[:80]}")
            result[key] = int(fields[1])
        elif key == "figure":
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]):
                raise LogicBenchError(f"garbled figure: {line[:80]}")
            result["figures"][fields[1]] = float(fields[2])
        elif key == "end":
            result["end"] = True
    if result["case"] is None:
        raise LogicBenchError("the run never named its case")
    if not result["end"]:
        raise LogicBenchError(f"case {result['case']} did not reach its end")
    for key in ("checks", "failures", "assertion_failures"):
        if result[key] is None:
            raise LogicBenchError(f"case {result['case']} printed no {key} count")
    if len(result["misses"]) != result["failures"]:
        raise LogicBenchError(f"case {result['case']}: {len(result['misses'])} misses printed "
                              f"against {result['failures']} failures")
    return result


def failed(result):
    """Failed checks of one run, assertion failures included."""
    return result["failures"] + max(result["assertion_failures"], len(result["assertions"]))


def parse_log(path):
    if not os.path.exists(path):
        raise LogicBenchError(f"no log at {path}")
    with open(path) as handle:
        return parse(handle.read())


def build(folder, log):
    """Compile the model, the logic and the testbench."""
    binary = os.path.join(folder, "obj", "tb_logic")
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_logic", "--Mdir", os.path.join(folder, "obj"), "-o", "tb_logic",
               "-CFLAGS", "-O1"] + MODEL_SOURCES + logic_sources()
    log("building the testbench")
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "build.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(binary):
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "%Error" in line]
        raise SystemExit(f"logic: Verilator failed: {(errors or ['see build.log'])[0]}")
    return binary


def run_case(binary, folder, name, params, settings, overrides):
    """Run one case and return its parsed log, or None if the log cannot be read."""
    merged = dict(params)
    merged.update(overrides)
    arguments = [f"+{key}={value:.9g}" for key, value in merged.items()]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run([binary] + arguments, capture_output=True, text=True, cwd=folder)
    path = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    return parse_log(path)


def main():
    bench = Bench("logic")
    folder = bench.folder
    os.makedirs(folder, exist_ok=True)
    started = time.time()
    before = os.times().children_user + os.times().children_system
    binary = build(folder, bench.log)
    runs, corners = plan()

    # Run every case in turn
    total = 0
    unreadable = []
    figures = {}
    for name, corner, settings, overrides in runs:
        clock = time.time()
        try:
            result = run_case(binary, folder, name, corners[corner], settings, overrides)
        except LogicBenchError as error:
            bench.log(f"{name}: MISS, log unreadable ({error})")
            unreadable.append(name)
            total += 1
            continue
        count = failed(result)
        total += count
        shown = ", ".join(f"{key} {value:g}" for key, value in result["figures"].items())
        verdict = "pass" if count == 0 else f"MISS {count}"
        bench.log(f"{name}: {verdict} of {result['checks']} checks, {time.time() - clock:.1f} s; {shown}")
        for miss in result["misses"]:
            bench.log(f"  miss: {miss}")
        for line in result["assertions"][:10]:
            bench.log(f"  {line}")
        for key, value in result["figures"].items():
            figures[f"{name}_{key}"] = value

    used = os.times().children_user + os.times().children_system - before
    bench.log(f"{len(runs)} runs, {time.time() - started:.1f} s wall, {used / 60:.2f} CPU minutes")
    for key in sorted(figures):
        if key.endswith(("lock_us", "relock_us", "swing_hops", "swing_excursion_pct", "sweep_worst_pct",
                         "freq_error_ppm", "mixed_reads", "detect_ns", "missing_ns")):
            print(f"{key} = {figures[key]:.6g}")
    print(f"cpu_minutes = {used / 60:.3f}")
    print(f"failures = {total}")

    # Fail the command itself when a simulation broke off
    if unreadable:
        raise SystemExit(f"logic: no readable log from {', '.join(unreadable)}")


if __name__ == "__main__":
    main()
