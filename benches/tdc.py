#!/usr/bin/env python3
"""TDC bench"""

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import tdc_measure as tm  # noqa: E402

DECODER = os.path.join(ROOT, "build", "logic", "tdc_decode_cli")
TARGET_STEP = 20e-12
EDGE = 20e-12                      # source edges, as a PFD output
PFD_RESET = 40e-12                 # up, dn and both fall this long after both rises
SLOT = 1.05e-9                     # from one stop edge to the next start edge
T_REF = 3.2e-9
CODE_WINDOW = 1.4e-9               # ring run per trim code, two periods at code 0 and ss
SETTLE = 0.3e-9                    # part of that window left out after a code change
FIRST_CODES = [0, 8, 16, 24, 31]
COARSE = [0.8e-9, 1.6e-9, 2.4e-9]
R11 = [2.5e-9 + 0.1e-9 * index for index in range(8)]
R11_FOLLOW = 0.4e-9
BEYOND = [4.5e-9]
DONE_DELAY = (0.3e-9, 0.9e-9)      # done rises this long after the stop edge
TMAX = ["3p", "2p"]                # the second is a retry after a time step failure


def log(message):
    print(f"[tdc] {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"tdc: not run by signoff, missing {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


env = environment()
VDD = float(env["SIGNOFF_VDD"])


def netlist_includes():
    """Include the cells from signoff and any TDC level that the bench's cell list left out."""
    with open(env["SIGNOFF_NETLIST"]) as handle:
        text = handle.read().lower()
    lines = [f".include {env['SIGNOFF_NETLIST']}"]
    for cell in ("saff", "tspc_dff", "tdcring", "tdcsample", "bias"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE):
            lines.append(f".include {os.path.join(ROOT, 'circuits', cell + '.sp')}")
    return lines


def header(title):
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}"] + netlist_includes() + [
        ".param wire=1 mismatch=0",
        "vdd vdd 0 {vdd}",
        "vbias vdd_bias 0 {vdd}",
        "vss vss 0 0",
        "ven en 0 {vdd}",
        "xbias en pbias nbias pico ptdc vdd_bias vss bias",
        "Cw_ptdc ptdc vss {1f*wire}",
        "Cw_en en vss {1f*wire}",
        ".options method=trap",
    ]) + "\n"


def trim_sources(schedule):
    """Trim bits as PWL sources; schedule is a list of (time, code)."""
    lines = []
    for bit in range(5):
        levels = [VDD * ((code >> bit) & 1) for _, code in schedule]
        points = [f"0 {levels[0]}"]
        for (start, _), before, after in zip(schedule[1:], levels, levels[1:]):
            points.append(f"{start * 1e12:.1f}p {before} {(start + EDGE) * 1e12:.1f}p {after}")
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Cw_trim{bit} trim{bit} vss {{1f*wire}}")
    return "\n".join(lines) + "\n"


def ring_ports():
    return " ".join(f"p{k}" for k in range(8)) + " " + " ".join(f"n{k}" for k in range(8))


def run_ngspice(name, deck, tmax):
    """Start one deck in its own folder; returns the process and its folder."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck.replace("TMAX", tmax))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                     f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return process, folder


def finish(name, process, folder, started):
    """Wait for one run; returns its log, or None after a time step failure."""
    text, _ = process.communicate()
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)
    lines = text.lower().splitlines()
    if any("timestep too small" in line for line in lines):
        log(f"{name}: time step failure")
        return None
    bad = [line for line in lines if "error" in line or "aborted" in line]
    if process.returncode != 0 or bad:
        raise SystemExit(f"tdc: ngspice failed in {folder}: {(bad or [process.returncode])[0]}")
    log(f"{name}: {time.time() - started:.0f} s, ngspice CPU so far {os.times().children_user:.0f} s")
    return text


def run_all(decks):
    """Run decks two at a time, each again with the smaller step if the first try fails."""
    texts = {}
    for tmax in TMAX:
        pending = [(name, deck) for name, deck in decks.items() if texts.get(name) is None]
        while pending:
            batch, pending = pending[:2], pending[2:]
            running = [(name, *run_ngspice(name, deck, tmax), time.time()) for name, deck in batch]
            for name, process, folder, started in running:
                texts[name] = finish(name, process, folder, started)
    failed = [name for name, text in texts.items() if text is None]
    if failed:
        raise SystemExit(f"tdc: time step failure in {', '.join(failed)} at every step size")
    return texts


# Ring-only calibration deck

def calibration_deck(codes):
    schedule = [(index * CODE_WINDOW, code) for index, code in enumerate(codes)]
    stop = len(codes) * CODE_WINDOW
    lines = [header("* TDC bench, ring step against trim"), trim_sources(schedule)]
    lines.append(f"xring ptdc trim0 trim1 trim2 trim3 trim4 en {ring_ports()} vdd vss tdcring")

    # Stand in for the sampler loads
    for k in range(8):
        for node in (f"p{k}", f"n{k}"):
            lines.append(f"Nload_{node}_a vss {node} vss vss nmos_rvt nfin=2")
            lines.append(f"Nload_{node}_b vss {node} vss vss nmos_rvt nfin=2")
            lines.append(f"Cw_{node} {node} vss {{1f*wire}}")
    lines.append("Nload_count_p count p7 vdd vdd pmos_rvt nfin=1")
    lines.append("Nload_count_n count p7 vss vss nmos_rvt nfin=1")
    lines.append("Nload_ref_a ref_mid ptdc vdd vdd pmos_rvt nfin=2")
    lines.append("Nload_ref_b nref ptdc ref_mid vdd pmos_rvt nfin=2")
    lines.append("Nload_ref_n nref nref vss vss nmos_rvt nfin=4")

    # Start the ring from an unequal state, because its operating point has p equal to n
    lines.append(".ic v(p0)={vdd} v(n0)=0")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("op")
    lines.append("print all")
    lines.append(f"tran 1p {stop * 1e9:.3f}n 0 TMAX")
    lines.append("let ring = v(p0) - v(n0)")
    lines.append("wrdata ring.dat ring")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ring_steps(folder, codes):
    t, waves = tm.read_wrdata(os.path.join(folder, "ring.dat"), ["ring"])
    steps = {}
    for index, code in enumerate(codes):
        start = index * CODE_WINDOW
        steps[code] = tm.ring_step(t, waves["ring"], start + SETTLE, start + CODE_WINDOW)
    return steps


def bias_point(text):
    """Node voltages of the bias block from the operating point printed by the calibration deck."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(xbias\.[\w.]+|pbias|nbias|pico|ptdc)\s+=?\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if any(node not in values for node in ("pbias", "nbias", "pico", "ptdc")):
        raise SystemExit("tdc: no operating point of the bias in the calibration log")
    return values


# Conversion decks

def pfd_waves(events):
    """PWL points of up, dn and both for a list of (first edge, signed interval)."""
    waves = {"up": [(0.0, 0.0)], "dn": [(0.0, 0.0)], "both": [(0.0, 0.0)]}
    for first, interval in events:
        up = first if interval >= 0 else first - interval
        dn = first + interval if interval >= 0 else first
        late = max(up, dn)
        off = late + PFD_RESET
        for name, rise in (("up", up), ("dn", dn), ("both", late)):
            waves[name] += [(rise, 0.0), (rise + EDGE, VDD), (off, VDD), (off + EDGE, 0.0)]
    for name, points in waves.items():
        if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
            raise SystemExit(f"tdc: {name} pulses overlap in the stimulus")
    return waves


def conversion_deck(name, code, events, ics, stop):
    lines = [header(f"* TDC bench, conversions {name}"), trim_sources([(0.0, code)])]
    raw = " ".join(f"raw{i}" for i in range(tm.RAW_BITS))
    lines.append(f"xring ptdc trim0 trim1 trim2 trim3 trim4 en {ring_ports()} vdd vss tdcring")
    lines.append(f"xsample up dn both ref cal ptdc trim0 trim1 trim2 trim3 trim4 {ring_ports()}")
    lines.append(f"+ {raw} vdd vss tdcsample")
    lines.append("vref ref 0 0")
    lines.append("vcal cal 0 0")

    # Drive up, dn and both through 50 ohm
    for signal, points in pfd_waves(events).items():
        text = " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in points)
        lines.append(f"v{signal} {signal}_src 0 pwl({text})")
        lines.append(f"R{signal} {signal}_src {signal} 50")
        lines.append(f"Cw_{signal} {signal} vss {{1f*wire}}")

    # Load the nets between blocks
    for node in ring_ports().split() + raw.split():
        lines.append(f"Cw_{node} {node} vss {{1f*wire}}")
    # Start every driven node at its source value, so that uic does not kick the bias through its capacitors
    driven = dict(ics, vdd=VDD, vdd_bias=VDD, en=VDD, ref=0.0, cal=0.0, up=0.0, dn=0.0, both=0.0)
    driven.update({f"trim{bit}": VDD * ((code >> bit) & 1) for bit in range(5)})
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(driven.items())))
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"tran 1p {stop * 1e9:.3f}n 0 TMAX uic")
    lines.append(f"wrdata conv.dat {raw}")
    lines.append(f"meas tran tdc_current avg i(vdd) from=0.5n to={stop * 1e9:.3f}n")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def schedule(intervals, start=0.5e-9):
    """Events one slot apart; the first one only settles the sampler after power-up."""
    events, first = [], start
    events.append((first, 0.2e-9))
    first += 0.2e-9 + SLOT
    for interval in intervals:
        events.append((first, interval))
        first += abs(interval) + SLOT
    return events[1:], events, first


def r11_schedule(start=0.5e-9):
    """Each case is a conversion near the capture window and a start one reference period
    later. That start is expected to be ignored, so the next case follows its stop closely."""
    cases, events, first = [], [(start, 0.2e-9)], start + 0.2e-9 + SLOT
    for interval in R11:
        follow = max(first + T_REF, first + interval + PFD_RESET + 2 * EDGE + 0.05e-9)
        events += [(first, interval), (follow, R11_FOLLOW)]
        cases.append(dict(first_time=first, interval=interval, follow_time=follow,
                          follow_interval=R11_FOLLOW))
        first = max(follow + R11_FOLLOW + PFD_RESET + 2 * EDGE + 0.15e-9, first + interval + SLOT)
    return cases, events, first + SLOT


def decode(words):
    if not os.access(DECODER, os.X_OK):
        raise SystemExit(f"tdc: decoder {DECODER} is missing; run make logic")
    text = "".join(f"{word:011x}\n" for _, word in words)
    result = subprocess.run([DECODER], input=text, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"tdc: decoder failed: {result.stderr.strip()}")
    decoded = tm.parse_decoded(result.stdout, len(words))
    for (moment, word), item in zip(words, decoded):
        item["time"] = moment
        item["word"] = word
    return decoded


def conversions(folder):
    names = [f"raw{i}" for i in range(tm.RAW_BITS)]
    t, waves = tm.read_wrdata(os.path.join(folder, "conv.dat"), names)
    words = tm.raw_words(t, [waves[name] for name in names], VDD / 2)
    return decode(words) if words else []


def stop_edge(first, interval):
    return first + abs(interval)


def main():
    started = time.time()
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {VDD}")

    # Calibrate the trim as the start-up sequence would
    first = run_all({"ring_coarse": calibration_deck(FIRST_CODES)})
    steps = ring_steps(os.path.join(env["SIGNOFF_DIR"], "ring_coarse"), FIRST_CODES)
    log("ring step " + ", ".join(f"{code}: {step * 1e12:.2f} ps" for code, step in steps.items()))
    estimate = tm.interpolate_trim(steps, TARGET_STEP)
    near = sorted({int(np.clip(round(estimate) + offset, 0, 31)) for offset in (-1, 0, 1)} - set(steps))
    if near:
        run_all({"ring_fine": calibration_deck(near)})
        steps.update(ring_steps(os.path.join(env["SIGNOFF_DIR"], "ring_fine"), near))
    code = tm.pick_trim(steps, TARGET_STEP)
    step = steps[code]
    log(f"trim code {code}, ring step {step * 1e12:.2f} ps")
    ics = bias_point(first["ring_coarse"])

    # Sweep the interval over both signs
    fine = [k * step for k in range(-3, 4)]
    coarse = [sign * value for value in COARSE for sign in (1, -1)]
    _, events_a, stop_a = schedule(fine + coarse + BEYOND)
    cases, events_b, stop_b = r11_schedule()
    texts = run_all({
        "sweep": conversion_deck("sweep", code, events_a, ics, stop_a),
        "r11": conversion_deck("r11", code, events_b, ics, stop_b),
    })
    results = {name: conversions(os.path.join(env["SIGNOFF_DIR"], name)) for name in texts}

    # Match conversions with their intervals
    owned = {}
    extra = 0
    for name, events in (("sweep", events_a), ("r11", events_b)):
        stops = [stop_edge(first_edge, interval) for first_edge, interval in events]
        owned[name], rest = tm.assign(stops, results[name], *DONE_DELAY)
        extra += len(rest)
    points, missing = [], 0
    for (first_edge, interval), found in zip(events_a[1:], owned["sweep"][1:]):
        if len(found) != 1:
            missing += 1
            log(f"sweep: interval {interval * 1e12:.0f} ps gave {len(found)} conversions")
            continue
        points.append(dict(interval=interval, **found[0]))
    for index, case in enumerate(cases):
        case["first"] = owned["r11"][1 + 2 * index]
        case["follow"] = owned["r11"][2 + 2 * index]
    for item in points:
        log(f"interval {item['interval'] * 1e12:8.1f} ps: d {item['d']:3d} sign {item['sign']} "
            f"mag {item['mag']:3d} e8 {item['e8']:5d}")
    for case in cases:
        first = [(item["d"], item["mag"]) for item in case["first"]]
        follow = [item["mag"] for item in case["follow"]]
        log(f"r11 {case['interval'] * 1e12:.0f} ps: d and mag {first}, follow-up mag {follow}")

    # Fit over the sweep up to one reference period, the R11 conversions included
    window = [dict(interval=case["interval"], **case["first"][0]) for case in cases if len(case["first"]) == 1]
    inside = [p for p in points + window if 3 * step < abs(p["interval"]) <= T_REF + 1e-12]
    lsb, offset = tm.fit_lsb([p["interval"] for p in inside], [p["d"] - 2 for p in inside])
    ranged = [p for p in points + window if abs(p["interval"]) > 3 * step]
    span = tm.range_of([p["interval"] for p in ranged], [p["d"] - 2 for p in ranged], lsb, offset)
    signs = tm.sign_errors([p["interval"] for p in points], [p["sign"] for p in points], lsb)
    zero = tm.near_zero_error([p["interval"] for p in points], [p["e8"] for p in points], lsb)
    r11 = tm.r11_errors(cases, lsb, offset)
    current = re.search(r"tdc_current\s*=\s*([-+0-9.eE]+)", texts["sweep"])
    if current is None:
        raise SystemExit("tdc: supply current was not measured")
    power = abs(float(current.group(1))) * VDD

    print(f"trim_code = {code}")
    print(f"ring_step_ps = {step * 1e12:.3f}")
    print(f"ring_step_trim0_ps = {steps[0] * 1e12:.3f}")
    print(f"ring_step_trim31_ps = {steps[31] * 1e12:.3f}")
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"offset_steps = {offset:.3f}")
    print(f"range_ns = {span * 1e9:.3f}")
    print(f"sign_errors = {signs}")
    print(f"near_zero_max_steps = {zero:.3f}")
    print(f"r11_errors = {r11}")
    print(f"missing_conversions = {missing}")
    print(f"extra_conversions = {extra}")
    print(f"power_uw = {power * 1e6:.1f}")
    log(f"done in {time.time() - started:.0f} s, ngspice CPU {os.times().children_user:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except tm.MeasureError as error:
        raise SystemExit(f"tdc: {error}")
