"""Build and run the SystemVerilog loop model"""

import math
import os
import subprocess

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MODEL_SOURCES = [os.path.join(ROOT, "model", "sv", name)
                 for name in ("lanclk_edges.sv", "tdc_model.sv", "lanclk_model.sv", "tb_model.sv")]
LOGIC_SOURCES = [os.path.join(ROOT, "rtl", name) for name in ("reset_sync.sv", "tdc_bank.sv", "tdc_decode.sv",
                                                             "integ_acc.sv", "lanclk_logic.sv")]


class ModelError(RuntimeError):
    pass


def logic_sources():
    """Every RTL file, packages first."""
    folder = os.path.join(ROOT, "rtl")
    names = sorted(name for name in os.listdir(folder) if name.endswith(".sv"))

    # compile packages ahead of the modules that import them
    names.sort(key=lambda name: not name.endswith("_pkg.sv"))
    return [os.path.join(folder, name) for name in names]


def build(folder, log=print):
    """Compile the model and the logic with Verilator's timing support."""
    binary = os.path.join(folder, "tb_model")
    sources = MODEL_SOURCES + logic_sources()
    if os.path.exists(binary) and all(os.path.getmtime(binary) > os.path.getmtime(path) for path in sources):
        return binary
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_model", "--Mdir", folder, "-o", "tb_model", "-CFLAGS", "-O1"] + sources
    log(f"building the model in {folder}")
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder + ".build.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(binary):
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "%Error" in line]
        raise ModelError(f"Verilator failed: {(errors or ['see build log'])[0]}")
    return binary


def plusargs(params):
    """Run arguments of the fitted blocks."""
    ico = params["ico"]
    ring = params["ring"]
    rates = ring["rate"]
    args = {
        "ico_scale": ico["scale"], "ico_power": ico["power"], "ico_dac_share": ico["dac_share"],
        "ico_band_share": ico["band_share"], "ico_band_power": ico["band_power"],
        "ico_prop_up_share": ico["prop_up_share"], "ico_prop_down_share": ico["prop_down_share"],
        "bias_tau": params["bias_settle_s"] / math.log(50),
        "tdc_trim_slope": ring["trim_slope"],
        "tdc_sign_offset": params["tdc_sign"]["offset_s"] * 1e12,
    }
    rates = {int(key): value for key, value in rates.items()}
    for code in range(4):
        nearest = max([key for key in rates if key <= code] or [min(rates)])
        args[f"tdc_rate{code}"] = rates[nearest]
    return [f"+{name}={value:.9g}" for name, value in args.items()]


def run(binary, folder, name, params, settings, log=print):
    """Run the model once; returns its parsed report."""
    arguments = plusargs(params) + [f"+{key}={value}" for key, value in settings.items()]
    os.makedirs(folder, exist_ok=True)
    before = os.times().children_user + os.times().children_system
    result = subprocess.run([binary] + arguments, capture_output=True, text=True, cwd=folder)
    used = os.times().children_user + os.times().children_system - before
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed: {(result.stderr or result.stdout)[-300:]}")
    report = parse(result.stdout)
    log(f"model {name}: {report['fb']['time_ps'].size} feedback edges, {used:.1f} s CPU")
    return report


def parse(text):
    """Feedback edges, lock time, errors, register reads and the end of a model run."""
    edges = []
    report = {"locked_ps": None, "errors": [], "registers": {}, "end_ps": None, "check_failures": None}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "fb" and len(fields) == 11:
                edges.append([float(value) for value in fields[1:]])
            elif fields[0] == "locked" and report["locked_ps"] is None:
                report["locked_ps"] = float(fields[1])
            elif fields[0] == "error":
                report["errors"].append((int(fields[1]), float(fields[2])))
            elif fields[0] == "register":
                report["registers"][int(fields[1])] = (int(fields[2]), int(fields[3]))
            elif fields[0] == "checks":
                report["check_failures"] = int(fields[1])
            elif fields[0] == "end":
                report["end_ps"] = float(fields[2])
        except ValueError as error:
            raise ModelError(f"garbled model output: {line[:80]}") from error
    if report["end_ps"] is None:
        raise ModelError("the model run did not reach its end")
    columns = ["cycle", "time_ps", "error_ps", "dac", "kp", "band", "irange", "locked", "tdc_trim", "tdc_range"]
    table = np.array(edges) if edges else np.zeros((0, len(columns)))
    report["fb"] = {name: table[:, index] for index, name in enumerate(columns)}
    return report


def per_cycle(report):
    """Last feedback edge of each reference cycle: cycle number, phase error in ps, DAC code."""
    fb = report["fb"]
    cycles = {}
    for cycle, error, dac in zip(fb["cycle"], fb["error_ps"], fb["dac"]):
        cycles[int(cycle)] = (error, dac)
    keys = sorted(cycles)
    return np.array(keys), np.array([cycles[k][0] for k in keys]), np.array([cycles[k][1] for k in keys])
