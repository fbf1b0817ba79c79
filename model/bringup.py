#!/usr/bin/env python3
"""Firmware bring-up against the loop model"""

import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from sim import logic_sources  # noqa: E402

MODEL_SOURCES = [os.path.join(ROOT, "model", "sv", name)
                 for name in ("lanclk_edges.sv", "tdc_model.sv", "lanclk_model.sv", "tb_bringup.sv")]
FIRMWARE = os.path.join(ROOT, "firmware")
FIRMWARE_SOURCES = [os.path.join(FIRMWARE, "lanclk.c"), os.path.join(FIRMWARE, "bench", "cases.c"),
                    os.path.join(FIRMWARE, "bench", "dpi_bridge.c")]
FIRMWARE_HEADERS = [os.path.join(FIRMWARE, name) for name in ("lanclk.h", "lanclk_regs.h")]
FIRMWARE_HEADERS.append(os.path.join(FIRMWARE, "bench", "environment.h"))
CFLAGS = ["-O2", "-std=c11", "-Wall", "-Wextra", "-Werror"]
NUMBER = r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?"
REFERENCE_HZ = 312.5e6


class BringupError(RuntimeError):
    pass


def cases(params):
    """Every case: name, N select and parameter overrides."""
    import logic
    return [
        ("lock_n8", 0, {}),
        ("lock_n12", 1, {}),
        ("lock_n16", 2, {}),
        ("ref_loss", 2, {}),
        ("no_band_fast_n8", 0, {"ico_scale": logic.unreachable_scale(params, 8, fast=True)}),
        ("no_band_slow_n16", 2, {"ico_scale": logic.unreachable_scale(params, 16, fast=False)}),
    ]


def build(folder, log=print):
    """Compile the firmware with gcc and the testbench with Verilator around it."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    root = subprocess.run(["verilator", "--getenv", "VERILATOR_ROOT"], capture_output=True, text=True)
    if root.returncode != 0 or not root.stdout.strip():
        raise BringupError("verilator gave no VERILATOR_ROOT")
    include = os.path.join(root.stdout.strip(), "include", "vltstd")
    objects = []
    for source in FIRMWARE_SOURCES:
        target = os.path.join(folder, os.path.basename(source)[:-2] + ".o")
        command = ["gcc"] + CFLAGS + ["-I", FIRMWARE, "-I", os.path.join(FIRMWARE, "bench"), "-I", include,
                                      "-c", source, "-o", target]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BringupError(f"gcc failed on {os.path.basename(source)}: {result.stderr.strip()[:300]}")
        objects.append(target)
    library = os.path.join(folder, "libfirmware.a")
    if os.path.exists(library):
        os.remove(library)
    result = subprocess.run(["ar", "rcs", library] + objects, capture_output=True, text=True)
    if result.returncode != 0:
        raise BringupError(f"ar failed: {result.stderr.strip()[:300]}")

    # Verilate the testbench and link the firmware library
    binary = os.path.join(folder, "obj", "tb_bringup")
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_bringup", "--Mdir", os.path.join(folder, "obj"), "-o", "tb_bringup",
               "-CFLAGS", "-O1"] + MODEL_SOURCES + logic_sources() + [library]
    log("building the bring-up testbench")
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "build.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(binary):
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "%Error" in line or "error" in line]
        raise BringupError(f"Verilator failed: {(errors or ['see build.log'])[0]}")
    return binary


def parse(text):
    """Case name, misses, figures and counts of one run's output."""
    result = {"case": None, "checks": None, "failures": None, "assertion_failures": None,
              "refused_accesses": None, "end": False, "misses": [], "passes": 0, "figures": {}, "traces": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key == "case" and len(fields) == 2:
            result["case"] = fields[1]
        elif key == "miss":
            result["misses"].append(line[5:].strip())
        elif key == "pass":
            result["passes"] += 1
        elif key == "trace":
            result["traces"].append(line[6:].strip())
        elif key in ("checks", "failures", "assertion_failures", "refused_accesses"):
            if len(fields) != 2 or not re.fullmatch(r"\d+", fields[1]):
                raise BringupError(f"garbled count: {line[:80]}")
            result[key] = int(fields[1])
        elif key == "figure":
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]):
                raise BringupError(f"garbled figure: {line[:80]}")
            result["figures"][fields[1]] = float(fields[2])
        elif key == "end":
            result["end"] = True
    if result["case"] is None:
        raise BringupError("the run never named its case")
    if not result["end"]:
        raise BringupError(f"case {result['case']} did not reach its end")
    for key in ("checks", "failures", "assertion_failures", "refused_accesses"):
        if result[key] is None:
            raise BringupError(f"case {result['case']} printed no {key} count")
    if len(result["misses"]) != result["failures"] or result["passes"] + result["failures"] != result["checks"]:
        raise BringupError(f"case {result['case']}: {len(result['misses'])} misses and {result['passes']} passes "
                           f"against {result['failures']} failures of {result['checks']} checks")
    if result["checks"] == 0:
        raise BringupError(f"case {result['case']} made no checks")
    return result


def failed(result):
    """Failures of one case: its own misses, the logic's assertions and refused APB accesses."""
    return result["failures"] + result["assertion_failures"] + result["refused_accesses"]


def run_case(binary, folder, name, n_sel, params, overrides):
    merged = dict(params)
    merged.update(overrides)
    arguments = [f"+{key}={value:.9g}" for key, value in merged.items()]
    arguments += [f"+case={name}", f"+n_sel={n_sel}"]
    result = subprocess.run([binary] + arguments, capture_output=True, text=True, cwd=folder)
    path = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BringupError(f"case {name} exited with status {result.returncode}")
    return parse(result.stdout)


def run_all(binary, folder, params, log=print):
    """Run every case; returns the failure count and the figures. A run that breaks off raises."""
    total = 0
    figures = {}
    for name, n_sel, overrides in cases(params):
        started = time.time()
        before = os.times().children_user + os.times().children_system
        result = run_case(binary, folder, name, n_sel, params, overrides)
        used = os.times().children_user + os.times().children_system - before
        count = failed(result)
        total += count
        verdict = "pass" if count == 0 else f"MISS {count}"
        shown = ", ".join(f"{key} {value:g}" for key, value in result["figures"].items())
        log(f"bring-up {name}: {verdict} of {result['checks']} checks, {used:.1f} s CPU, "
            f"{time.time() - started:.1f} s wall; {shown}")
        for trace in result["traces"]:
            log(f"  trace {trace}")
        for miss in result["misses"]:
            log(f"  miss: {miss}")
        if result["assertion_failures"] or result["refused_accesses"]:
            log(f"  {result['assertion_failures']} assertion failures, {result['refused_accesses']} refused accesses")
        for key, value in result["figures"].items():
            figures[f"{name}_{key}"] = value
    return total, figures


def progress(message):
    print(message, flush=True)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="plusargs file of one fitted corner (tests/cases/model_params_*.args)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "bringup"))
    options = parser.parse_args(argv[1:])
    import logic
    try:
        params = logic.read_params(options.params)
        binary = build(options.out, log=progress)
        total, _ = run_all(binary, options.out, params, log=progress)
    except (BringupError, logic.LogicBenchError) as error:
        print(f"bring-up: {error}", flush=True)
        return 1
    print(f"bringup_failures = {total}", flush=True)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
