#!/usr/bin/env python3
"""Closed-loop bench on transistors"""

import os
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
    lines = []
    for name, value in codes.items():
        lines.append(f"v{name} {name} 0 {{{value}*vdd}}")
    return "\n".join(lines) + "\n"


def oscillator_deck(irange, band, dac, kp=0, up=0, stop="3n", dump=False):
    """Bias, ICO, DAC, prop and restorer alone, loaded by the divider and buffer."""
    codes = {}
    codes.update(bits("band", band, 4))
    codes.update(bits("irange", irange, 3))
    codes.update({f"therm{i}": int((dac >> 5) > i) for i in range(31)})
    codes.update(bits("bin", dac & 31, 5))
    codes.update(bits("kp", kp, 5))
    codes.update({"sel0": SEL[0], "sel1": SEL[1], "en": 1, "up": up, "upb": 1 - up, "dn": 0, "dnb": 1})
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
{bias_nodeset()}
.tran 1p {stop} 0 {TMAX}
.control
set num_threads=1
{"op" + chr(10) + "print all > opnodes.txt" if dump else ""}
run
wrdata osc.txt v(clk) v(vctl)
.endc
.end
"""


def bias_nodeset():
    """Guide the beta-multiplier's operating point with the last one found, away from zero current."""
    lines = [f".nodeset v({name[5:]})={value:.6g}" for name, value in sorted(LAST_OP.items())
             if name[5:] in ("pbias", "nbias", "pico", "ptdc") or name.startswith("xdut.xbias.")]
    return "\n".join(lines)


def initial_conditions():
    return ".ic v(op0)=0 v(on0)={vdd} v(op1)=0 v(on1)={vdd}"


def frequency(folder, name, **codes):
    """Frequency at the restorer output; keeps the operating point as the last preset voltages."""
    global LAST_OP
    path, _ = run_ngspice(folder, name, oscillator_deck(dump=True, **codes))
    LAST_OP = preset_voltages(path)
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
    for irange in IRANGE_ORDER:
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
    frequency(folder, "preset", irange=irange, band=band, dac=dac, kp=probe)
    jump = f_up - f0
    if jump <= 0:
        raise SystemExit("loop: UP did not raise the frequency")
    kp = int(round(probe * ALPHA * F_TARGET / jump))
    return min(max(kp, 1), 31), jump / probe


LOOP_NETS = {"pbias", "nbias", "pico", "ptdc", "vctl", "clk", "fb", "up", "upb", "dn", "dnb"} \
    | {f"op{i}" for i in range(4)} | {f"on{i}" for i in range(4)}


def preset_voltages(path):
    """Initial conditions for the loop deck from the oscillator deck's operating point."""
    values = {}
    with open(os.path.join(path, "opnodes.txt")) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            name = name.strip()
            if not value or "#" in name:
                continue
            if name in LOOP_NETS or name.split(".")[0] in ("xbias", "xprop", "xdac", "xico", "xrestore", "xdivider"):
                values[f"xdut.{name}"] = float(value)
            elif name == "clk_out" or name.startswith("xoutbuf."):
                values[f"xdut.{name}" if name.startswith("x") else name] = float(value)
    if "xdut.vctl" not in values:
        raise SystemExit(f"loop: no operating point in {path}")
    return values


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
        f"a_out [{' '.join(dout)}] [{' '.join(outputs)}] dac_out",
    ]) + "\n"


def loop_deck(preset, stop, ref_delay, voltages, ref_on=True):
    ports = ("ref_in clk_out en " + " ".join(f"band{i}" for i in range(4)) + " "
             + " ".join(f"irange{i}" for i in range(3)) + " " + " ".join(f"therm{i}" for i in range(31)) + " "
             + " ".join(f"bin{i}" for i in range(5)) + " " + " ".join(f"kp{i}" for i in range(5))
             + " sel0 sel1 " + " ".join(f"trim{i}" for i in range(5)) + " ref "
             + " ".join(f"raw{i}" for i in range(42)) + " vdd 0")
    if ref_on:
        source = f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.4e} 20p 20p {T_REF / 2 - 20e-12:.4e} {T_REF:.4e})"
    else:
        source = "vref ref_src 0 0"
    # start from the operating point of the oscillator side with a kick on the ring
    voltages = dict(voltages)
    vdd = float(env["SIGNOFF_VDD"])
    voltages.update({"xdut.op0": 0.0, "xdut.on0": vdd, "xdut.op1": 0.0, "xdut.on1": vdd})
    initial = "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(voltages.items()))
    code = ("(" + "+".join(f"v(therm{i})" for i in range(31)) + ")*32/vdd+("
            + "+".join(f"v(bin{i})*{1 << i}" for i in range(5)) + ")/vdd")
    return header(f".include {os.path.join(ROOT, 'circuits', 'lanclk.sp')}") + f"""
{source}
rref ref_src ref_in 50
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
wrdata loop.txt v(ref) v(xdut.fb) i(vdd) v(xdut.vctl) code
.endc
.end
"""


def main():
    global env, IRANGE_ORDER
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    IRANGE_ORDER = [int(value) for value in os.environ.get("LOOP_IRANGE_ORDER", "3 4 2 5 1 6 0 7").split()]
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd} V")

    # find codes nearest the target
    irange, band, dac, slope, f0, _ = search_codes(folder)
    kp, _ = proportional_gain(folder, irange, band, dac, f0)
    ki = int(round(256 * BETA * TDC_STEP / (slope / F_TARGET * T_REF)))
    ki = min(max(ki, 1), 255)
    trim = int(os.environ.get("LOOP_TDC_TRIM", "16"))
    preset = {"band": band, "irange": irange, "dac": dac, "kp": kp, "ki": ki,
              "div_sel": SEL[0] | (SEL[1] << 1), "tdc_trim": trim}
    log(f"preset {preset}, DAC step {slope / 1e6:.3f} MHz, {f0 / 1e9:.4f} GHz")

    # take the preset voltages from the last operating point at the preset codes
    voltages = dict(LAST_OP)

    # find the first feedback edge with the reference held low
    if not os.path.exists(LOGIC):
        raise SystemExit(f"loop: {LOGIC} is missing; run make first")
    path, _ = run_ngspice(folder, "prerun", loop_deck(preset, 4.5e-9, 0, voltages, ref_on=False))
    t, data = lm.read_wrdata(os.path.join(path, "loop.txt"), ["ref", "fb", "idd", "vctl", "code"])
    fb_edges = lm.crossings(t, data["fb"], vdd / 2)
    fb_edges = fb_edges[fb_edges > 0.5e-9]
    if fb_edges.size == 0:
        raise SystemExit("loop: no feedback edge in the pre-run")
    first_fb = float(fb_edges[0])

    # run the loop from a 200 ps phase error
    ref_delay = first_fb - INITIAL_ERROR - 12e-12
    stop = ref_delay + MAX_CYCLES * T_REF + 0.3e-9
    started = time.time()
    path, text = run_ngspice(folder, "loop", loop_deck(preset, stop, ref_delay, voltages))
    cpu = time.time() - started
    t, data = lm.read_wrdata(os.path.join(path, "loop.txt"), ["ref", "fb", "idd", "vctl", "code"])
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
    LAST_OP = {}
    IRANGE_ORDER = []
    main()
