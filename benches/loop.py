#!/usr/bin/env python3
"""Closed-loop bench on transistors"""

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loop_measure as lm  # noqa: E402

F_REF = 312.5e6
T_REF = 1 / F_REF
N_DIV = 16
SEL = (0, 1)                      # sel0, sel1 for N = 16
F_TARGET = F_REF * N_DIV
ALPHA = 0.10                      # proportional correction per reference cycle
BETA = 1.1e-3                     # integral gain per cycle squared
TDC_STEP = 20e-12
INITIAL_ERROR = 200e-12           # reference leads feedback at the first edge
LOCK_CYCLES = 16
LOCK_LIMIT = 40e-12               # two TDC steps, as lock_detect will use
MAX_CYCLES = int(os.environ.get("LOOP_MAX_CYCLES", "44"))
TMAX = os.environ.get("LOOP_TMAX", "4p")
LOGIC = os.path.join(ROOT, "build", "logic", "lanclk_logic.so")


def log(message):
    print(f"[loop] {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop: not run by signoff, missing {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def bits(name, value, width):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def run_ngspice(folder, name, deck):
    """Run one deck in its own folder and return its log; fail on any ngspice error."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(deck)
    spiceinit = os.path.join(os.path.dirname(env["SIGNOFF_HEADER"]), ".spiceinit")
    if os.path.exists(spiceinit):
        with open(spiceinit) as source, open(os.path.join(path, ".spiceinit"), "w") as target:
            target.write(source.read())
    started = time.time()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(text)
    bad = [line for line in text.splitlines()
           if any(word in line.lower() for word in ("error", "aborted", "timestep too small"))]
    if result.returncode != 0 or bad:
        raise SystemExit(f"loop: ngspice failed in {path}: {(bad or [result.returncode])[0]}")
    log(f"{name}: {time.time() - started:.0f} s")
    return path, text


def header(extra=""):
    return "\n".join([
        "* lanclk loop bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".param wire=1 mismatch=0",
        extra,
        "vdd vdd 0 {vdd}",
        ".options method=trap rshunt=1e10",
    ]) + "\n"


def code_sources(codes):
    """Static code bits through 1 kohm, like a logic output, with the top level's wire load."""
    lines = []
    for name, value in codes.items():
        lines.append(f"v{name} {name}_src 0 {{{value}*vdd}}")
        lines.append(f"r{name} {name}_src {name} 1k")
        lines.append(f"cw{name} {name} 0 {{1f*wire}}")
    for name in ("pbias", "nbias", "pico", "ptdc", "vctl", "clk", "fb") + tuple(f"op{i}" for i in range(4)) \
            + tuple(f"on{i}" for i in range(4)):
        lines.append(f"cw{name} {name} 0 {{1f*wire}}")
    return "\n".join(lines) + "\n"


def oscillator_deck(irange, band, dac, kp=16, up=0, dn=0, stop="3n", start="0", state=False):
    """Bias, ICO, DAC, prop and restorer alone, loaded by the divider and buffer."""
    codes = {}
    codes.update(bits("band", band, 4))
    codes.update(bits("irange", irange, 3))
    codes.update({f"therm{i}": int((dac >> 5) > i) for i in range(31)})
    codes.update(bits("bin", dac & 31, 5))
    codes.update(bits("kp", kp, 5))
    codes.update({"sel0": SEL[0], "sel1": SEL[1], "en": 1, "up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn})
    therm = " ".join(f"therm{i}" for i in range(31))
    return header() + code_sources(codes) + f"""
xbias en pbias nbias pico ptdc vdd 0 bias
xprop up upb dn dnb kp0 kp1 kp2 kp3 kp4 pbias nbias vctl vdd 0 prop
xdac {therm} bin0 bin1 bin2 bin3 bin4 irange0 irange1 irange2 pico vctl vdd 0 dac
xico vctl band0 band1 band2 band3 irange0 irange1 irange2 pico en op0 op1 op2 op3 on0 on1 on2 on3 vdd 0 ico
xrestore op0 on0 clk vdd 0 restore
xdivider clk sel0 sel1 fb vdd 0 divider
xoutbuf clk clk_out vdd 0 outbuf
cout clk_out 0 20f
{initial_conditions()}
.tran 1p {stop} {start} {TMAX} uic
.control
set num_threads=1
run
wrdata osc.txt v(clk) v(vctl)
{"set filetype=ascii" + chr(10) + "write state.raw" if state else ""}
.endc
.end
"""


def bias_point(folder):
    """Operating point of the bias alone; the whole chain has no reliable DC solution."""
    deck = header() + """
ven en_src 0 {vdd}
ren en_src en 1k
xbias en pbias nbias pico ptdc vdd 0 bias
.control
op
print all
.endc
.end
"""
    _, text = run_ngspice(folder, "bias_point", deck)
    values = {}
    for line in text.splitlines():
        name, equal, value = line.partition(" = ")
        name = name.strip()
        if equal and "#" not in name and (name in ("pbias", "nbias", "pico", "ptdc") or name.startswith("xbias.")):
            values[name] = float(value)
    if "pico" not in values:
        raise SystemExit("loop: no bias operating point")
    return values


def initial_conditions():
    lines = [f".ic v({name})={value:.6g}" for name, value in sorted(BIAS.items())]
    lines.append(".ic v(vdd)={vdd}")

    # start the ring mid-wave with every pair apart, away from its latched state
    lines.append(".ic v(vctl)=0.35 v(op0)=0 v(op1)=0 v(op2)=0.35 v(op3)=0.35 v(on0)=0.35 v(on1)=0.35 v(on2)=0 v(on3)=0")
    return "\n".join(lines)


def frequency(folder, name, **codes):
    """Frequency at the restorer output."""
    path, _ = run_ngspice(folder, name, oscillator_deck(**codes))
    t, data = lm.read_wrdata(os.path.join(path, "osc.txt"), ["clk", "vctl"])
    vdd = float(env["SIGNOFF_VDD"])
    edges = lm.crossings(t, data["clk"], vdd / 2)
    edges = edges[edges > 1.2e-9]
    if edges.size < 4:
        raise SystemExit(f"loop: the ICO did not oscillate in {name}")
    f = (edges.size - 1) / (edges[-1] - edges[0])
    vctl = float(np.mean(data["vctl"][t > 1.2e-9]))
    log(f"{name}: {f / 1e9:.4f} GHz, vctl {vctl:.3f} V")
    return f, vctl


def search_codes(folder):
    """Irange, band and DAC code nearest the target, as a short ICO run finds them."""
    best = None
    low, high = 0, 7
    while low < high:
        irange = (low + high + 1) // 2
        f, _ = frequency(folder, f"search_r{irange}", irange=irange, band=8, dac=512)
        if f <= F_TARGET:
            low = irange
        else:
            high = irange - 1
    for irange in [low, low + 1, low - 1]:
        if not 0 <= irange <= 7:
            continue
        low, high = 0, 15
        while low < high:
            band = (low + high + 1) // 2
            f, _ = frequency(folder, f"search_r{irange}_b{band}", irange=irange, band=band, dac=512)
            if f <= F_TARGET:
                low = band
            else:
                high = band - 1
        candidates = []
        for band in sorted({low, min(low + 1, 15)}):
            f_mid, _ = frequency(folder, f"search_r{irange}_b{band}_d512", irange=irange, band=band, dac=512)
            f_top, _ = frequency(folder, f"search_r{irange}_b{band}_d768", irange=irange, band=band, dac=768)
            slope = (f_top - f_mid) / 256
            if slope <= 0:
                continue
            dac = int(round(512 + (F_TARGET - f_mid) / slope))
            if 96 <= dac <= 928:
                candidates.append((abs(dac - 512), irange, band, dac, slope))
        if candidates:
            best = min(candidates)[1:]
            break
    if not best:
        raise SystemExit("loop: no irange and band reach the target with the DAC inside its range")
    irange, band, dac, slope = best
    for attempt in range(2):
        f, vctl = frequency(folder, f"verify_{attempt}", irange=irange, band=band, dac=dac)
        step = int(round((F_TARGET - f) / slope))
        if step == 0:
            break
        dac = min(max(dac + step, 0), 1023)
    return irange, band, dac, slope, f, vctl


def proportional_gain(folder, irange, band, dac, f0):
    """Frequency step with UP held high at a probe kp, scaled to the wanted kp."""
    probe = 16
    f_up, _ = frequency(folder, "prop_probe", irange=irange, band=band, dac=dac, kp=probe, up=1)
    jump = f_up - f0
    if jump <= 0:
        raise SystemExit("loop: UP did not raise the frequency")
    kp = int(round(probe * ALPHA * F_TARGET / jump))
    return min(max(kp, 1), 31), jump / probe


LOOP_VECTORS = ["ref", "fb", "idd", "vctl", "code", "clk"]
LOOP_NETS = {"pbias", "nbias", "pico", "ptdc", "vctl", "clk", "fb", "up", "upb", "dn", "dnb"} \
    | {f"op{i}" for i in range(4)} | {f"on{i}" for i in range(4)}


def last_point(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SystemExit(f"loop: {path} is not an ASCII raw file: {error}")
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) < count + 1 or len(tokens) % (count + 1):
        raise SystemExit(f"loop: {path} has no complete point")
    fields = tokens[-count:]
    return {name: float(value) for name, value in zip(names, fields)}


def preset_voltages(state):
    """Initial conditions of the loop deck from the settled oscillator side."""
    values = {}
    for name, value in state.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if "#" in name or name.startswith("i(") or name == "time":
            continue
        if name in LOOP_NETS or name.split(".")[0] in ("xbias", "xprop", "xdac", "xico", "xrestore", "xdivider",
                                                      "xoutbuf"):
            values[f"xdut.{name}"] = value
        elif name == "clk_out":
            values[name] = value
    if "xdut.vctl" not in values:
        raise SystemExit("loop: no settled state of the oscillator side")
    return values


def control_levels(preset):
    """Preset level of every control port, as the logic drives it in manual mode."""
    dac = preset["dac"]
    levels = {"en": 1, "sel0": preset["div_sel"] & 1, "sel1": preset["div_sel"] >> 1}
    levels.update(bits("band", preset["band"], 4))
    levels.update(bits("irange", preset["irange"], 3))
    levels.update({f"therm{i}": int((dac >> 5) > i) for i in range(31)})
    levels.update(bits("bin", dac & 31, 5))
    levels.update(bits("kp", preset["kp"], 5))
    levels.update(bits("trim", preset["tdc_trim"], 5))
    return levels


def logic_instance(preset):
    """d_cosim of the RTL with its bridges; the preset stands for register writes."""
    din = ["dclk", "drst"] + [f"draw{i}" for i in range(42)]
    fields = [("band", 4), ("irange", 3), ("dac", 10), ("kp", 5), ("ki", 8), ("div_sel", 2), ("tdc_trim", 5)]
    ties = []
    for field, width in fields:
        for index in range(width):
            node = f"dp_{field}{index}"
            din.append(node)
            level = (preset[field] >> index) & 1
            ties.append(f"a_{node} {node} {'tie_high' if level else 'tie_low'}")
    outputs = [f"therm{i}" for i in range(31)] + [f"bin{i}" for i in range(5)] + [f"band{i}" for i in range(4)] \
        + [f"irange{i}" for i in range(3)] + [f"kp{i}" for i in range(5)] + ["sel0", "sel1"] \
        + [f"trim{i}" for i in range(5)] + ["en"]
    dout = [f"d_{name}" for name in outputs]
    # logic output resistance, so that each control port keeps its preset level while the
    # bridges post their first events after time zero
    resistors = [f"rlo_{name} lo_{name} {name} 50k" for name in outputs]
    raw_analog = " ".join(f"raw{i}" for i in range(42))
    raw_digital = " ".join(f"draw{i}" for i in range(42))
    # vlnggen lists a vector port from its MSB down
    din.reverse()
    dout_msb_first = list(reversed(dout))
    return "\n".join([
        ".model adc_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)",
        ".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)",
        ".model tie_high d_pullup(load=1f)",
        ".model tie_low d_pulldown(load=1f)",
        f".model logic d_cosim(simulation=\"{LOGIC}\" delay=10p)",
        f"a_clk [ref rst_n {raw_analog}] [dclk drst {raw_digital}] adc_in",
        *ties,
        f"a_logic [{' '.join(din)}] [{' '.join(dout_msb_first)}] logic",
        f"a_out [{' '.join(dout)}] [{' '.join('lo_' + name for name in outputs)}] dac_out",
        *resistors,
    ]) + "\n"


def upper_levels():
    """Include the levels above the leaf cells that signoff's netlist holds."""
    with open(env["SIGNOFF_NETLIST"]) as handle:
        text = handle.read().lower()
    lines = []
    if not re.search(r"^\s*\.subckt\s+tdcsample\s", text, re.MULTILINE):
        lines.append(f".include {os.path.join(ROOT, 'circuits', 'tdcsample.sp')}")
    lines.append(f".include {os.path.join(ROOT, 'circuits', 'lanclk.sp')}")
    return "\n".join(lines)


def loop_deck(preset, stop, ref_delay, voltages, ref_on=True):
    ports = ("ref_in clk_out en " + " ".join(f"band{i}" for i in range(4)) + " "
             + " ".join(f"irange{i}" for i in range(3)) + " " + " ".join(f"therm{i}" for i in range(31)) + " "
             + " ".join(f"bin{i}" for i in range(5)) + " " + " ".join(f"kp{i}" for i in range(5))
             + " sel0 sel1 " + " ".join(f"trim{i}" for i in range(5)) + " ref "
             + " ".join(f"raw{i}" for i in range(42)) + " avdd 0")
    if ref_on:
        source = f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.4e} 20p 20p {T_REF / 2 - 20e-12:.4e} {T_REF:.4e})"
    else:
        source = "vref ref_src 0 0"
    # start from the settled oscillator side with the control ports at their preset levels
    voltages = dict(voltages)
    for name, level in control_levels(preset).items():
        voltages[name] = level * float(env["SIGNOFF_VDD"])
    initial = "\n".join([".ic v(avdd)={vdd}"] + [f".ic v({name})={value:.6g}" for name, value in sorted(voltages.items())])
    supply = float(env["SIGNOFF_VDD"])
    code = ("(" + "+".join(f"v(therm{i})" for i in range(31)) + f")*32/{supply}+("
            + "+".join(f"v(bin{i})*{1 << i}" for i in range(5)) + f")/{supply}")
    # name the supply avdd: ngspice replaced a supply node called vdd, passed into lanclk,
    # by the corner parameter vdd in its expanded netlist
    deck = header(upper_levels()).replace("vdd vdd 0 {vdd}", "vdd avdd 0 {vdd}")
    return deck + f"""
{source}
rref ref_src ref_in 50
cpad ref_in 0 20f
vrst rst_src 0 pwl(0 0 0.2n 0 0.22n {{vdd}})
rrst rst_src rst_n 50
xdut {ports} lanclk
cout clk_out 0 20f
{logic_instance(preset)}
{initial}
.tran 1p {stop:.4e} 0 {TMAX} uic
.control
set num_threads=1
run
rusage all
let code = {code}
wrdata loop.txt v(ref) v(xdut.fb) i(vdd) v(xdut.vctl) code v(xdut.clk)
.endc
.end
"""


def prerun(folder, preset, irange, band, dac, kp, name):
    """Whole deck with the reference held low: state, first feedback edge, ICO frequency with DN held."""
    path, _ = run_ngspice(folder, f"{name}_state", oscillator_deck(irange, band, dac, kp=kp, stop="6n",
                                                                   start="5.96n", state=True))
    voltages = preset_voltages(last_point(os.path.join(path, "state.raw")))
    path, _ = run_ngspice(folder, name, loop_deck(preset, 4.5e-9, 0, voltages, ref_on=False))
    t, data = lm.read_wrdata(os.path.join(path, "loop.txt"), LOOP_VECTORS)
    vdd = float(env["SIGNOFF_VDD"])
    fb_edges = lm.crossings(t, data["fb"], vdd / 2)
    fb_edges = fb_edges[fb_edges > 0.3e-9]
    if fb_edges.size == 0:
        raise SystemExit("loop: no feedback edge in the pre-run")
    clock = lm.crossings(t, data["clk"], vdd / 2)
    clock = clock[clock > fb_edges[0] + 0.5e-9]
    if clock.size < 8:
        raise SystemExit("loop: too few ICO edges in the pre-run")
    f_down = (clock.size - 1) / (clock[-1] - clock[0])
    return voltages, float(fb_edges[0]), f_down


def main():
    global env
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd} V")

    # find codes nearest the target
    global BIAS
    BIAS = bias_point(folder)
    irange, band, dac, slope, f0, _ = search_codes(folder)
    kp, _ = proportional_gain(folder, irange, band, dac, f0)
    ki = int(round(256 * BETA * TDC_STEP / (slope / F_TARGET * T_REF)))
    ki = min(max(ki, 1), 255)
    trim = int(os.environ.get("LOOP_TDC_TRIM", "16"))
    preset = {"band": band, "irange": irange, "dac": dac, "kp": kp, "ki": ki,
              "div_sel": SEL[0] | (SEL[1] << 1), "tdc_trim": trim}
    log(f"preset {preset}, DAC step {slope / 1e6:.3f} MHz, {f0 / 1e9:.4f} GHz")

    # correct the DAC code for what the whole deck adds to the oscillator side
    if not os.path.exists(LOGIC):
        raise SystemExit(f"loop: {LOGIC} is missing; run make first")
    f_rest, _ = frequency(folder, "rest_kp", irange=irange, band=band, dac=dac, kp=kp)
    f_down, _ = frequency(folder, "down_kp", irange=irange, band=band, dac=dac, kp=kp, dn=1)
    for attempt in range(2):
        preset["dac"] = dac
        voltages, first_fb, f_loop_down = prerun(folder, preset, irange, band, dac, kp, f"prerun_{attempt}")
        f_loop = f_loop_down + (f_rest - f_down)
        step = int(round((F_TARGET - f_loop) / slope))
        log(f"whole deck at DAC {dac}: {f_loop / 1e9:.4f} GHz without DN, step {step}")
        if step == 0:
            break
        dac = min(max(dac + step, 0), 1023)

    # keep the last pre-run's state and edge: a last step of a few codes moves the first
    # feedback edge by well under 1 ps
    preset["dac"] = dac

    # run the loop from a 200 ps phase error
    ref_delay = first_fb - INITIAL_ERROR - 12e-12
    stop = ref_delay + MAX_CYCLES * T_REF + 0.3e-9
    started = time.time()
    path, text = run_ngspice(folder, "loop", loop_deck(preset, stop, ref_delay, voltages))
    cpu = time.time() - started
    t, data = lm.read_wrdata(os.path.join(path, "loop.txt"), LOOP_VECTORS)
    ref_edges = lm.crossings(t, data["ref"], vdd / 2)
    fb_edges = lm.crossings(t, data["fb"], vdd / 2)
    errors = lm.phase_errors(ref_edges, fb_edges, T_REF)
    verdict = lm.lock_verdict(ref_edges, fb_edges, T_REF, cycles=LOCK_CYCLES, limit=LOCK_LIMIT)
    window = ref_edges[-(LOCK_CYCLES + 1):]
    power = lm.average_power(t, data["idd"], vdd, window[0], window[-1])
    codes = np.interp(ref_edges, t, data["code"])
    settle = lm.settle_cycle(errors, LOCK_LIMIT)

    # keep the per-cycle record for the lock plot
    with open(os.path.join(folder, "loop_cycles.csv"), "w") as handle:
        handle.write("cycle,time_ns,phase_error_ps,dac_code\n")
        for index, (edge, error, value) in enumerate(zip(ref_edges, errors, codes)):
            handle.write(f"{index},{edge * 1e9:.4f},{error * 1e12:.3f},{value:.2f}\n")

    steps = lm.timepoints(text)
    simulated = t[-1]
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_cycles = {settle if settle is not None else -1}")
    print(f"worst_error_ps = {verdict['worst_error'] * 1e12:.2f}")
    print(f"fb_count = {verdict['fb_count']}")
    print(f"frequency_error_ppm = {verdict['frequency_error'] * 1e6:.1f}")
    print(f"dac_code_final = {codes[-1]:.1f}")
    print(f"preset_dac = {dac}")
    print(f"preset_kp = {kp}")
    print(f"preset_ki = {ki}")
    print(f"locked = {1 if verdict['locked'] else 0}")
    print(f"phase_error_signed_ps = {verdict['mean_error'] * 1e12:.2f}")
    print(f"phase_error_ps = {abs(verdict['mean_error']) * 1e12:.2f}")
    print(f"analog_power_mw = {power * 1e3:.3f}")
    print(f"sim_time_ns = {simulated * 1e9:.2f}")
    print(f"steps_per_ns = {steps / (simulated * 1e9):.1f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    env = {}
    BIAS = {}
    main()
