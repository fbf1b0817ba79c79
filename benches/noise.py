#!/usr/bin/env python3
"""Phase-noise bench at 5.0 GHz"""

# The ASAP7 BSIM-CMG cards carry an empty noise section, so every noise parameter is the
# BSIM-CMG default: FNOIMOD 0 and TNOIMOD 0, NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1.0,
# EM 4.1e7, NTNOI 1.0, LINTNOI 0. Flicker and thermal levels, and the flicker corner near a few
# MHz that follows from them, are therefore generic figures and not those of a measured process.

import math
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import noise_budget as budget  # noqa: E402
from benchlib import Bench, StallError  # noqa: E402
from loopdeck import bias_values, control_levels, subckt_ports  # noqa: E402
from waveform import MeasureError, crossings, read_wrdata  # noqa: E402

F_REF = 312.5e6
N_DIV = 16
F_TARGET = N_DIV * F_REF
CELLS = ("bias", "ico", "dac", "prop", "restore", "pfd")
RING = ["op0", "op1", "op2", "op3", "on0", "on1", "on2", "on3"]
PROBE_STEP = 128

# ISF transient
KICKS = 20
GOLDEN = (math.sqrt(5) - 1) / 2
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
VCTL_CHARGE = 2e-15
WINDOW_CYCLES = 6
PREAMBLE = 3e-9
TMAX = "1p"

# .noise sweep
INSTANTS = 16
NOISE_SWEEP = "dec 8 1e4 1e10"


class Deck:
    def __init__(self, bench):
        self.bench = bench
        self.bias = {}
        with open(bench.netlist) as handle:
            self.cells = handle.read()

    def ports(self, cell):
        try:
            return subckt_ports(self.cells, cell)
        except SystemExit:
            with open(os.path.join(ROOT, "circuits", f"{cell}.sp")) as handle:
                return subckt_ports(handle.read(), cell)

    def instance(self, cell, rename=None):
        rename = dict(rename or {})
        mapped = [rename.get(port, {"vss": "0", "avss": "0", "avdd": "vdd"}.get(port, port)) for port in self.ports(cell)]
        return f"x{cell} {' '.join(mapped)} {cell}", mapped

    def header(self, title, supply="vdd"):
        return f"* {title}\n" + self.bench.includes(CELLS) + f"vsup {supply} 0 {{vdd}}\n"

    def controls(self, nets, levels, resistive=True):
        """Static control levels, through 1 kohm like a logic output."""
        lines = []
        for name in sorted(set(nets)):
            if name not in levels:
                continue
            if resistive:
                lines.append(f"v{name} {name}_src 0 {{{levels[name]}*vdd}}")
                lines.append(f"r{name} {name}_src {name} 1k")
            else:
                lines.append(f"v{name} {name} 0 {{{levels[name]}*vdd}}")
            lines.append(f"cw_{name} {name} 0 {{1f*wire}}")
        return lines

    def loads(self):
        """Restorer output and ptdc loaded as in the oscillator bench, and the wire between blocks."""
        lines = [
            "Nload_p1 div1 clk vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}",
            "Nload_n1 div1 clk 0 0 nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}",
            "Nload_p2 div2 div1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}",
            "Nload_n2 div2 div1 0 0 nmos_lvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}",
            "cbuf clk 0 {2f*cscale}",
            "cw_div1 div1 0 {0.5f*wire}",
            "cw_div2 div2 0 {0.5f*wire}",
            "Ntdc_a tdc_mid ptdc vdd vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}",
            "Ntdc_b tdc_out ptdc tdc_mid vdd pmos_rvt nfin=2 delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}",
            "cw_tdc_mid tdc_mid 0 {0.15f*wire}",
            "vtdc tdc_out 0 {vdd/2}",
        ]
        for name in ["pico", "pbias", "nbias", "ptdc", "vctl", "clk"] + RING:
            lines.append(f"cw_{name} {name} 0 {{1f*wire}}")
        return lines

    def oscillator(self, irange, band, code, kp=16, up=0, dn=0):
        """Bias, ICO, DAC, prop and restorer; the DAC current passes a 0 V meter into vctl."""
        levels = control_levels({"band": band, "irange": irange, "dac": code, "kp": kp, "div_sel": 2, "tdc_trim": 0})
        levels.update({"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn})
        lines, used = [], []
        for cell, rename in (("bias", None), ("ico", None), ("dac", {"vctl": "vctl_dac"}), ("prop", None),
                             ("restore", None)):
            line, mapped = self.instance(cell, rename)
            lines.append(line)
            used += mapped
        lines.append("vdacmeter vctl_dac vctl 0")
        lines += self.controls(used, levels)
        return lines + self.loads()

    def initial_conditions(self):
        lines = [f".ic v({name})={value:.6g}" for name, value in sorted(self.bias.items())]
        lines.append(".ic v(vdd)={vdd}")

        # start the ring mid-wave with every pair apart, away from its latched state
        lines.append(".ic v(vctl)=0.35 v(op0)=0 v(op1)=0 v(op2)=0.35 v(op3)=0.35 v(on0)=0.35 v(on1)=0.35 "
                     "v(on2)=0 v(on3)=0")
        return lines

    def run(self, name, deck):
        try:
            return self.bench.run(name, deck)
        except StallError as error:
            raise SystemExit(f"noise: {name} stopped on a time step too small ({error})")


# Bias point

def bias_point(deck):
    line, _ = deck.instance("bias")
    text = deck.header("bias operating point") + f"""ven en_src 0 {{vdd}}
ren en_src en 1k
{line}
.control
op
print all
.endc
.end
"""
    _, log = deck.run("bias_op", text)
    deck.bias = bias_values(log)
    if "pico" not in deck.bias:
        raise SystemExit("noise: no bias operating point")


# Frequency search

def frequency(deck, known, irange, band, code, long=False):
    """Frequency and mean vctl and DAC current; a long run settles further for the gain."""
    key = (irange, band, code, long)
    if key in known:
        return known[key]
    stop, step, settle = (4.5, "1p", 3.0e-9) if long else (2.4, "2p", 1.2e-9)
    name = f"f_r{irange}_b{band}_d{code}" + ("_long" if long else "")
    body = deck.oscillator(irange, band, code)
    text = deck.header("ICO frequency") + "\n".join(body + deck.initial_conditions()) + f"""
.save v(op0) v(on0) v(vctl) vdacmeter#branch
.options method=trap
.tran 1p {stop}n 0 {step} uic
.control
run
wrdata osc.txt v(op0) v(on0) v(vctl) i(vdacmeter)
.endc
.end
"""
    path, _ = deck.run(name, text)
    t, data = read_wrdata(os.path.join(path, "osc.txt"), ["op0", "on0", "vctl", "idac"])
    edges = crossings(t, data["op0"] - data["on0"], 0.0)
    edges = edges[edges > settle]
    if edges.size < 3:
        raise SystemExit(f"noise: the ICO did not oscillate in {name}")
    f = (edges.size - 1) / (edges[-1] - edges[0])
    late = t > edges[0]
    result = (f, float(np.mean(data["vctl"][late])), float(np.mean(data["idac"][late])))
    deck.bench.log(f"{name}: {f / 1e9:.4f} GHz, vctl {result[1]:.3f} V, DAC {result[2] * 1e6:.2f} uA")
    known[key] = result
    return result


def search(deck):
    """Irange, band and DAC code nearest 5.0 GHz, as the start-up search would settle."""
    known = {}
    low, high = 0, 7
    while low < high:
        irange = (low + high + 1) // 2
        if frequency(deck, known, irange, 8, 512)[0] <= F_TARGET:
            low = irange
        else:
            high = irange - 1
    for irange in [low, low + 1, low - 1]:
        if not 0 <= irange <= 7:
            continue
        low, high = 0, 15
        while low < high:
            band = (low + high + 1) // 2
            if frequency(deck, known, irange, band, 512)[0] <= F_TARGET:
                low = band
            else:
                high = band - 1
        f_mid = frequency(deck, known, irange, low, 512)[0]
        f_top = frequency(deck, known, irange, low, 768)[0]
        slope = (f_top - f_mid) / 256
        if slope <= 0:
            continue
        candidates = []
        for band in sorted({low, min(low + 1, 15)}):
            f_band = frequency(deck, known, irange, band, 512)[0]
            code = int(round(512 + (F_TARGET - f_band) / slope))
            if 96 <= code <= 928:
                candidates.append((abs(code - 512), irange, band, code))
        if candidates:
            _, irange, band, code = min(candidates)
            break
    else:
        raise SystemExit("noise: no irange and band reach 5.0 GHz with the DAC inside its range")

    # correct the code twice with the local slope
    for _ in range(2):
        f = frequency(deck, known, irange, band, code)[0]
        step = int(round((F_TARGET - f) / slope))
        if step == 0:
            break
        code = min(max(code + step, 0), 1023 - PROBE_STEP)
    # settle longer for the final code, because the short runs read up to 1 % fast
    for _ in range(2):
        f0 = frequency(deck, known, irange, band, code, long=True)[0]
        step = int(round((F_TARGET - f0) / slope))
        if abs(F_TARGET - f0) < 0.5 * slope or step == 0:
            break
        code = min(max(code + step, 0), 1023 - PROBE_STEP)
    f0, vctl, idac0 = frequency(deck, known, irange, band, code, long=True)
    f1, _, idac1 = frequency(deck, known, irange, band, code + PROBE_STEP, long=True)
    kico = (f1 - f0) / (idac1 - idac0)
    dac_step = (f1 - f0) / PROBE_STEP
    deck.bench.log(f"5.0 GHz point: irange {irange}, band {band}, DAC {code}, {f0 / 1e9:.4f} GHz, "
                   f"Kico {kico * 1e-12:.3f} MHz/uA, DAC step {dac_step / 1e6:.3f} MHz")
    return {"irange": irange, "band": band, "code": code, "f": f0, "vctl": vctl, "kico": kico,
            "dac_step": dac_step}


# Proportional current against kp

def prop_currents(deck, vctl):
    """UP and DN currents into vctl held at its 5.0 GHz level, for every kp code."""
    bias_line, _ = deck.instance("bias")
    prop_line, used = deck.instance("prop")
    levels = control_levels({"band": 0, "irange": 0, "dac": 0, "kp": 0, "div_sel": 0, "tdc_trim": 0})
    levels.update({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1})
    sources = [line for line in deck.controls(used + ["en"], levels, resistive=False) if line.startswith("v")]
    nodesets = " ".join(f"v({name})={value:.6g}" for name, value in sorted(deck.bias.items()))
    control = []
    for direction in ("up", "dn"):
        other = {"up": "dn", "dn": "up"}[direction]
        control += [f"alter v{direction} dc = {deck.bench.vdd}", f"alter v{direction}b dc = 0",
                    f"alter v{other} dc = 0", f"alter v{other}b dc = {deck.bench.vdd}"]
        for kp in range(32):
            for bit in range(5):
                control.append(f"alter vkp{bit} dc = {deck.bench.vdd * ((kp >> bit) & 1)}")
            control += ["op", "let current = i(vhold)", f'echo "{direction}{kp}_current = $&current"']
    control += ["alter vup dc = 0", "alter vupb dc = {0}".format(deck.bench.vdd), "alter vdn dc = 0",
                f"alter vdnb dc = {deck.bench.vdd}", "op", "let current = i(vhold)", 'echo "idle_current = $&current"']
    text = deck.header("proportional current") + "\n".join([bias_line, prop_line] + sources) + f"""
vhold vctl 0 {vctl:.6g}
.nodeset {nodesets}
.control
{chr(10).join(control)}
.endc
.end
"""
    # keep the codes whose operating point converged, because one code in 64 failed at ff
    try:
        _, log = deck.bench.run("prop_op", text)
    except StallError as error:
        with open(os.path.join(str(error), "run.log")) as handle:
            log = handle.read()
    values = {}
    for row in log.splitlines():
        name, equal, value = row.partition(" = ")
        if equal and name.strip().endswith("_current") and value.strip():
            values[name.strip()[:-8]] = float(value)
    if "idle" not in values:
        raise SystemExit("noise: no idle operating point of prop")
    idle = values["idle"]
    up = np.array([values.get(f"up{kp}", math.nan) - idle for kp in range(32)])
    down = np.array([idle - values.get(f"dn{kp}", math.nan) for kp in range(32)])
    failed = [kp for kp in range(32) if math.isnan(up[kp]) or math.isnan(down[kp])]
    if failed:
        deck.bench.log(f"prop operating point failed at kp {failed}; those codes are left out of the trim")
    if len(failed) > 4:
        raise SystemExit("noise: prop operating points failed at more than four codes")
    return up, down


# PFD reset pulse

def pfd_pulse(deck, vctl):
    """UP and DN pulse widths with ref and fb rising together, loaded by prop."""
    pfd_line, used = deck.instance("pfd")
    bias_line, _ = deck.instance("bias")
    prop_line, prop_used = deck.instance("prop")
    levels = control_levels({"band": 0, "irange": 0, "dac": 0, "kp": 16, "div_sel": 0, "tdc_trim": 0})
    levels.update({"en": 1, "force_up": 0})
    period = 1 / F_REF
    points = ["0 0"]
    for cycle in range(3):
        edge = 0.5e-9 + cycle * period
        points += [f"{edge * 1e12:.1f}p 0", f"{(edge + 20e-12) * 1e12:.1f}p {{vdd}}",
                   f"{(edge + period / 2) * 1e12:.1f}p {{vdd}}", f"{(edge + period / 2 + 20e-12) * 1e12:.1f}p 0"]
    wave = " ".join(points)
    nodesets = " ".join(f"v({name})={value:.6g}" for name, value in sorted(deck.bias.items()))
    text = deck.header("PFD reset pulse") + "\n".join(
        [pfd_line, bias_line, prop_line] + deck.controls(used + prop_used, levels)) + f"""
vref ref_src 0 pwl({wave})
rref ref_src ref 50
vfb fb_src 0 pwl({wave})
rfb fb_src fb 50
cw_ref ref 0 {{1f*wire}}
cw_fb fb 0 {{1f*wire}}
cw_up up 0 {{1f*wire}}
cw_upb upb 0 {{1f*wire}}
cw_dn dn 0 {{1f*wire}}
cw_dnb dnb 0 {{1f*wire}}
cw_both both 0 {{1f*wire}}
cw_pbias pbias 0 {{1f*wire}}
cw_nbias nbias 0 {{1f*wire}}
vhold vctl 0 {vctl:.6g}
START
.options method=trap
.tran 1p {(0.5e-9 + 2.6 * period) * 1e9:.3f}n 0 1p MODE
.control
run
wrdata pfd.txt v(up) v(dn)
.endc
.end
"""

    # start from the bias point with uic where the flip-flops leave no DC solution (ff, -40 C)
    try:
        path, _ = deck.bench.run("pfd_pulse", text.replace("START", f".nodeset {nodesets}").replace(" MODE", ""))
    except StallError:
        conditions = "\n".join(deck.initial_conditions()[:-1])
        path, _ = deck.run("pfd_pulse_uic", text.replace("START", conditions).replace(" MODE", " uic"))
    t, data = read_wrdata(os.path.join(path, "pfd.txt"), ["up", "dn"])
    half = deck.bench.vdd / 2
    widths = []
    for name in ("up", "dn"):
        rise = crossings(t, data[name], half)
        fall = crossings(t, data[name], half, rising=False)
        rise = rise[rise > 0.5e-9 + period]
        pairs = [(r, fall[fall > r][0]) for r in rise if np.any(fall > r)]
        if not pairs:
            raise SystemExit(f"noise: no {name.upper()} pulse from the PFD")
        widths.append(float(np.mean([b - a for a, b in pairs])))
    deck.bench.log(f"PFD pulses with coincident edges: UP {widths[0] * 1e12:.1f} ps, DN {widths[1] * 1e12:.1f} ps")
    return widths


# ISF from charge kicks

def kick_schedule(period):
    """Kick times, charges and nodes: a phase sweep on op0, two double kicks, one kick on vctl.

    Sweep phases follow the golden ratio, so they still spread over the cycle when the ring
    runs slightly off the searched frequency and the windows slip against its edges.
    """
    window = WINDOW_CYCLES * period
    plan = [("op0", KICK_CHARGE, (index * GOLDEN) % 1.0) for index in range(KICKS)]
    plan += [("op0", 2 * KICK_CHARGE, 0.0), ("op0", 2 * KICK_CHARGE, 0.25), ("vctl", VCTL_CHARGE, 0.0)]
    return [(node, charge, PREAMBLE + index * window + (1 + phase) * period - KICK_WIDTH / 2)
            for index, (node, charge, phase) in enumerate(plan)]


def kick_sources(schedule):
    """One pulse source per node, each pulse KICK_WIDTH long and carrying its charge."""
    waves = {}
    for node, charge, start in schedule:
        level = charge / KICK_WIDTH
        points = waves.setdefault(node, ["0 0"])
        for time, value in ((start, 0), (start + 0.2e-12, level), (start + KICK_WIDTH - 0.2e-12, level),
                            (start + KICK_WIDTH, 0)):
            points.append(f"{time * 1e12:.2f}p {value:.6g}")
    return [f"ikick_{node} 0 {node} pwl({' '.join(points)})" for node, points in waves.items()]


def copy_lines(deck, point):
    """The oscillator side as one subcircuit, so that a kicked and a quiet copy share every time step."""
    body = deck.oscillator(point["irange"], point["band"], point["code"])
    lines = []
    for line in body:
        words = line.split()
        lines.append(" ".join("sup" if word == "vdd" else word for word in words))
    return [f".subckt osccopy {' '.join(RING)} vctl sup"] + lines + [".ends osccopy"]


def isf_run(deck, point):
    """Kicked copy A against quiet copy B; the edge-time difference carries only the kicks."""
    period = 1 / point["f"]
    schedule = kick_schedule(period)
    stop = PREAMBLE + len(schedule) * WINDOW_CYCLES * period
    lines = copy_lines(deck, point)
    conditions = []
    for copy in ("a", "b"):
        lines.append(f"x{copy} {' '.join(f'{node}_{copy}' for node in RING)} vctl_{copy} avdd osccopy")
        conditions += [f".ic v(x{copy}.{name})={value:.6g}" for name, value in sorted(deck.bias.items())]
        conditions.append(f".ic v(vctl_{copy})=0.35 v(op0_{copy})=0 v(op1_{copy})=0 v(op2_{copy})=0.35 "
                          f"v(op3_{copy})=0.35 v(on0_{copy})=0.35 v(on1_{copy})=0.35 v(on2_{copy})=0 v(on3_{copy})=0")
    conditions.append(".ic v(avdd)={vdd}")
    kicks = [line.replace(f" {node} pwl", f" {node}_a pwl") for line in kick_sources(schedule)
             for node in ("op0", "vctl") if f"ikick_{node} " in line]
    saved = " ".join(f"v({node}_a)" for node in RING + ["vctl"]) + " v(op0_b) v(on0_b)"
    text = deck.header("ISF from charge kicks", supply="avdd") + "\n".join(lines + conditions + kicks) + f"""
.save {saved}
.options method=trap
.tran 0.5p {stop * 1e9:.4f}n 0 {TMAX} uic
.control
run
wrdata ring.txt {saved}
.endc
.end
"""
    path, _ = deck.run("isf", text)
    t, columns = read_wrdata(os.path.join(path, "ring.txt"), RING + ["vctl", "op0_b", "on0_b"])
    steps = np.diff(t)
    deck.bench.log(f"isf: {t.size} points, largest step {steps.max() * 1e12:.2f} ps, "
                   f"{period / np.median(steps):.0f} steps a cycle (median)")
    edges = crossings(t, columns["op0"] - columns["on0"], 0.0)
    quiet = crossings(t, columns["op0_b"] - columns["on0_b"], 0.0)
    shifts = budget.kick_shifts(edges, quiet, [start for _, _, start in schedule], period * WINDOW_CYCLES,
                                PREAMBLE, period)
    return t, columns, schedule, shifts


# Noise of held bias points

def ring_instants(t, data, edges, count, kick):
    """Ring and vctl voltages at `count` instants of the settled cycle before a kick, phase from the op0 crossing."""
    before = edges[edges < kick]
    start, end = before[-2], before[-1]
    instants = []
    for index in range(count):
        when = start + (end - start) * index / count
        instants.append({node: float(np.interp(when, t, data[node])) for node in RING + ["vctl"]})
    return instants


def noise_run(deck, point, instants):
    """Current noise into op0 at each instant and into vctl, prop idle and with UP and DN both on."""
    levels = control_levels({"band": point["band"], "irange": point["irange"], "dac": point["code"], "kp": point["kp"],
                             "div_sel": 2, "tdc_trim": 0})
    levels.update({"up": 0, "upb": 1, "dn": 0, "dnb": 1})
    lines, used = [], []
    for cell, rename in (("bias", None), ("ico", None), ("dac", None), ("prop", None), ("restore", None)):
        line, mapped = deck.instance(cell, rename)
        lines.append(line)
        used += mapped
    lines += [line for line in deck.controls(used, levels, resistive=False) if line.startswith("v")]
    lines += [line for line in deck.loads() if line.split()[1] not in RING + ["vctl"]]
    first = instants[0]
    for node in RING + ["vctl"]:
        lines.append(f"vhold_{node} {node} 0 {first[node]:.6g}")
    lines += ["hsense_op0 sense_op0 0 vhold_op0 1", "hsense_vctl sense_vctl 0 vhold_vctl 1", "vin in 0 dc 0 ac 1"]
    nodesets = " ".join(f"v({name})={value:.6g}" for name, value in sorted(deck.bias.items()))

    control, plot = [], 0
    for index, instant in enumerate(instants):
        for node in RING + ["vctl"]:
            control.append(f"alter vhold_{node} dc = {instant[node]:.6g}")
        plot += 2
        control += [f"noise v(sense_op0) vin {NOISE_SWEEP} 1", f"setplot noise{plot - 1}", f"write node{index}.raw"]
    for node in RING + ["vctl"]:
        control.append(f"alter vhold_{node} dc = {first[node]:.6g}")
    for name, up in (("idle", 0), ("on", 1)):
        control += [f"alter vup dc = {up * deck.bench.vdd}", f"alter vupb dc = {(1 - up) * deck.bench.vdd}",
                    f"alter vdn dc = {up * deck.bench.vdd}", f"alter vdnb dc = {(1 - up) * deck.bench.vdd}"]
        plot += 2
        control += [f"noise v(sense_vctl) vin {NOISE_SWEEP} 1", f"setplot noise{plot - 1}", f"write vctl_{name}.raw"]
    text = deck.header("current noise at held bias points") + "\n".join(lines) + f"""
.nodeset {nodesets}
.options sparse
.control
set filetype=ascii
{chr(10).join(control)}
.endc
.end
"""
    path, _ = deck.run("noise", text)
    nodes = [budget.read_noise_raw(os.path.join(path, f"node{index}.raw")) for index in range(len(instants))]
    idle = budget.read_noise_raw(os.path.join(path, "vctl_idle.raw"))
    on = budget.read_noise_raw(os.path.join(path, "vctl_on.raw"))
    return nodes, idle, on


def main():
    bench = Bench("noise")
    deck = Deck(bench)
    bench.log(f"corner {bench.corner}, supply {bench.vdd} V")

    # find the 5.0 GHz codes and the gains
    bias_point(deck)
    point = search(deck)
    up, down = prop_currents(deck, point["vctl"])
    kp = int(np.nanargmin(np.abs(point["kico"] * up - 0.10 * F_TARGET) + np.where(np.isnan(down), np.inf, 0)))
    point["kp"] = kp
    prop_step = point["kico"] * (up[kp] + down[kp]) / 2
    bench.log(f"kp {kp}: UP {up[kp] * 1e6:.2f} uA, DN {down[kp] * 1e6:.2f} uA, "
              f"proportional step {prop_step / 1e6:.1f} MHz ({100 * prop_step / point['f']:.2f} % of f)")
    widths = pfd_pulse(deck, point["vctl"])
    t_on = float(np.mean(widths))

    # measure the ISF
    t, data, schedule, shifts = isf_run(deck, point)
    edges = crossings(t, data["op0"] - data["on0"], 0.0)
    period = 1 / point["f"]
    isf = budget.isf_table(schedule, shifts, edges, KICKS)
    linear = budget.linearity(schedule, shifts, edges, isf, KICKS)
    gamma_vctl = float(np.mean([shift / charge for (node, charge, _), shift in zip(schedule, shifts) if node == "vctl"]))
    bench.log(f"isf: rms {isf['rms']:.4g} rad/fC, mean {isf['mean']:.4g} rad/fC over {KICKS} kicks; "
              f"vctl {gamma_vctl * 1e-15:.4g} rad/fC (2 pi Kico gives {2 * math.pi * point['kico'] * 1e-15:.4g})")
    bench.log(f"isf linearity: a double kick gives {linear:.3f} of the swept Gamma at its phase")

    # measure the current noise at held bias points
    instants = ring_instants(t, data, edges, INSTANTS, schedule[KICKS][2])
    nodes, idle, on = noise_run(deck, point, instants)

    # combine into free-running phase noise by source
    f_out = point["f"]
    spectra = budget.source_spectra(isf, gamma_vctl, nodes, idle, on, point["kico"], t_on / (1 / F_REF), RING)
    slope_code = point["dac_step"]
    tdc_step = budget.TDC_STEP
    ki = min(max(int(round(256 * budget.BETA_TARGET * tdc_step * F_TARGET / (slope_code / F_REF))), 1), 255)
    loop = {"f_out": F_TARGET, "alpha": prop_step / F_TARGET, "ki": ki, "dac_step": slope_code, "tdc_step": tdc_step}
    result = budget.run_budget(spectra, loop, os.path.join(bench.folder, "phase_noise.csv"))
    budget.write_sources(spectra, loop, os.path.join(bench.folder, "noise_sources.csv"))

    bench.log(f"loop: alpha {result['alpha']:.4f}, beta {result['beta']:.4g}, ki {ki}, -3 dB "
              f"{result['bandwidth_hz'] / 1e6:.2f} MHz; reference ideal, PFD edge noise not included")
    bench.log(f"{bench.cpu / 60:.2f} CPU minutes in ngspice")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    for name, share in result["shares"].items():
        print(f"noise_share_{name}_pct = {share:.3f}")
    for name, value in result["jitter_by_source_ps"].items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"kico_mhz_per_ua = {point['kico'] * 1e-12:.5f}")
    print(f"isf_rms_rad_per_fc = {isf['rms']:.5f}")
    print(f"isf_linearity = {linear:.4f}")
    print(f"kp_trimmed = {kp}")
    print(f"alpha = {result['alpha']:.5f}")
    print(f"bandwidth_mhz = {result['bandwidth_hz'] / 1e6:.4f}")
    print(f"pfd_pulse_ps = {t_on * 1e12:.2f}")
    print(f"noise_cpu_minutes = {bench.cpu / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"noise: {error}")
