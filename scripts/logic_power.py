#!/usr/bin/env python3
"""Logic power from Yosys and OpenSTA"""

import gzip
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOP = "lanclk_logic"

# typical LVT NLDM set, the threshold the flow maps the logic to (flow/config.mk)
LIBERTY = {
    "tt": ["asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz",
           "asap7sc7p5t_OA_LVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib",
           "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz"],
}
TIE_HIGH = ("TIEHIx1_ASAP7_75t_L", "H")
TIE_LOW = ("TIELOx1_ASAP7_75t_L", "L")
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*"]

# clocks in lock at 5.0 GHz, periods in ps (the Liberty time unit); raw[41] is the TDC's
# done strobe, one per reference cycle, and pclk is taken at the reference rate, as the
# loop deck's logic wrapper ties it to clk_ref
CLOCKS = [("clk_ref", "clk_ref", 3200.0), ("pclk", "pclk", 3200.0), ("fb", "fb", 3200.0),
          ("count", "count", 400.0), ("done", "raw[41]", 3200.0)]

# every data net toggles with probability 0.5 per reference cycle, as random data would,
# which bounds the logic in lock from above
ACTIVITY = 0.5
ACTIVITY_PERIOD = 3200.0

GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"]
COLUMNS = ["internal", "switching", "leakage", "total"]
TO_MW = {"watts": 1e3, "w": 1e3, "mw": 1.0, "uw": 1e-3, "nw": 1e-6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PowerError(RuntimeError):
    pass


def rtl_sources():
    """Synthesisable RTL, packages first; the checker module is simulation only."""
    folder = os.path.join(ROOT, "rtl")
    names = sorted(name for name in os.listdir(folder) if name.endswith(".sv") and name != "lanclk_checks.sv")
    names.sort(key=lambda name: not name.endswith("_pkg.sv"))
    return [os.path.join(folder, name) for name in names]


def library_folder():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise PowerError("FLOW_HOME is not set")
    return os.path.join(flow, "platforms", "asap7", "lib", "NLDM")


def unpack_liberty(corner, folder):
    """Plain copies of the corner's Liberty files in the work folder."""
    if corner not in LIBERTY:
        raise PowerError(f"no Liberty set for corner {corner}")
    source = library_folder()
    paths = []
    for name in LIBERTY[corner]:
        path = os.path.join(source, name)
        if not os.path.exists(path):
            raise PowerError(f"missing Liberty file {path}")
        target = os.path.join(folder, name[:-3] if name.endswith(".gz") else name)
        if name.endswith(".gz"):
            with gzip.open(path, "rb") as packed, open(target, "wb") as plain:
                shutil.copyfileobj(packed, plain)
        else:
            shutil.copyfile(path, target)
        paths.append(target)
    return paths


def yosys_script(sources, liberty, netlist):
    sequential = next(path for path in liberty if "_SEQ_" in path)
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    libs = " ".join(f"-liberty {path}" for path in liberty)
    return "\n".join([
        f"read_slang --top {TOP} {' '.join(sources)}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {sequential} {dont_use}",
        f"abc {libs} {dont_use}",
        "setundef -zero",
        f"hilomap -singleton -hicell {TIE_HIGH[0]} {TIE_HIGH[1]} -locell {TIE_LOW[0]} {TIE_LOW[1]}",
        "opt_clean -purge",
        f"stat {libs}",
        f"read_liberty -lib {' '.join(liberty)}",
        "check -assert",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ]) + "\n"


def sta_script(liberty, netlist):
    lines = [f"read_liberty {path}" for path in liberty]
    lines += [f"read_verilog {netlist}", f"link_design {TOP}", "report_units"]
    for name, port, period in CLOCKS:
        lines.append(f"create_clock -name {name} -period {period:g} [get_ports {{{port}}}]")
    lines.append(f"set_power_activity -global -density {ACTIVITY / ACTIVITY_PERIOD:.6e} -duty 0.5")
    lines.append("report_power -digits 6")
    return "\n".join(lines) + "\n"


def parse_power(text):
    """Group rows of OpenSTA's report_power in mW: {group: {internal, switching, leakage, total}}."""
    lines = text.splitlines()
    unit = None
    for line in lines:
        match = re.search(r"^\s+Power\s+Power\s+Power\s+Power\s+\((\w+)\)\s*$", line)
        if match:
            unit = match.group(1).lower()
    if unit is None:
        raise PowerError("no report_power header with its unit")
    if unit not in TO_MW:
        raise PowerError(f"unknown power unit {unit}")
    scale = TO_MW[unit]

    rows = {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in GROUPS:
            continue
        if len(words) != 6 or not all(re.fullmatch(NUMBER, word) for word in words[1:5]) \
                or not re.fullmatch(NUMBER + "%", words[5]):
            raise PowerError(f"garbled power row: {line.strip()[:80]}")
        if words[0] in rows:
            raise PowerError(f"two {words[0]} rows in the power report")
        rows[words[0]] = {column: float(value) * scale for column, value in zip(COLUMNS, words[1:5])}
    missing = [group for group in GROUPS if group not in rows]
    if missing:
        raise PowerError(f"power report lacks {', '.join(missing)}")

    # each row must add up, and the groups must make the total
    for group, row in rows.items():
        parts = row["internal"] + row["switching"] + row["leakage"]
        if abs(parts - row["total"]) > 1e-3 * max(abs(row["total"]), 1e-9):
            raise PowerError(f"{group} row does not add up: {parts:.6g} against {row['total']:.6g} mW")
    for column in COLUMNS:
        groups = sum(rows[group][column] for group in GROUPS[:-1])
        if abs(groups - rows["Total"][column]) > 1e-3 * max(abs(rows["Total"][column]), 1e-9):
            raise PowerError(f"groups do not make the {column} total")
    return rows


def parse_stat(text):
    """Cell count and area in um2 from the last `stat -liberty` of a Yosys log."""
    areas = re.findall(r"Chip area for module '\\?" + TOP + r"':\s*(" + NUMBER + r")\s*$", text, re.MULTILINE)
    counts = re.findall(r"^\s*(\d+)\s+(" + NUMBER + r")\s+cells\s*$", text, re.MULTILINE)
    if not areas:
        raise PowerError("no chip area in the Yosys log")
    if not counts:
        raise PowerError("no cell count with area in the Yosys log")
    cells, area = int(counts[-1][0]), float(areas[-1])
    if cells <= 0 or area <= 0:
        raise PowerError(f"empty netlist: {cells} cells, {area} um2")
    return cells, area


def check_units(text):
    match = re.search(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise PowerError("no time unit in the OpenSTA log")
    if match.group(1) != "1ps":
        raise PowerError(f"OpenSTA time unit is {match.group(1)}, the clock periods are in ps")


def run_tool(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} is not installed")
    text = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*(ERROR|Error)\b", line)]
    if result.returncode != 0 or errors:
        raise PowerError(f"{command[0]} failed, see {os.path.join(folder, log_name)}: "
                         f"{(errors or [f'exit code {result.returncode}'])[0].strip()[:120]}")
    return text


def logic_power(folder, corner="tt", log=print):
    """Synthesise the logic and return its OpenSTA power in mW with the cell count and area."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    liberty = unpack_liberty(corner, folder)
    netlist = os.path.join(folder, "lanclk_logic_netlist.v")

    # synthesise onto the standard cells
    with open(os.path.join(folder, "synth.ys"), "w") as handle:
        handle.write(yosys_script(rtl_sources(), liberty, netlist))
    log("logic power: synthesis")
    run_tool(["yosys", "-l", "yosys.log", "-q", "synth.ys"], folder, "yosys.out")
    with open(os.path.join(folder, "yosys.log")) as handle:
        cells, area = parse_stat(handle.read())
    log(f"logic power: {cells} cells, {area:.1f} um2")

    # power at the stated activity
    with open(os.path.join(folder, "power.tcl"), "w") as handle:
        handle.write(sta_script(liberty, netlist))
    log("logic power: OpenSTA")
    report = run_tool(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta.log")
    check_units(report)
    rows = parse_power(report)
    total = rows["Total"]
    return dict(total_mw=total["total"], internal_mw=total["internal"], switching_mw=total["switching"],
                leakage_mw=total["leakage"], cells=cells, area_um2=area)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: logic_power.py FOLDER")
    try:
        result = logic_power(sys.argv[1])
    except PowerError as error:
        raise SystemExit(f"logic power: {error}")
    for name, value in result.items():
        print(f"logic_{name} = {value:.6g}")


if __name__ == "__main__":
    main()
