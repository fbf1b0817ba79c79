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
from benchlib import Bench, StallError, start_hold  # noqa: E402

DECODER = os.path.join(ROOT, "build", "logic", "tdc_decode_cli")
CELLS = ("saff", "tspc_dff", "tdcring", "tdcsample", "bias")
T_REF = 3.2e-9
CAL_TARGET = 160
CAL_TOLERANCE = 0.05
LONGEST_STEP = T_REF / (CAL_TARGET * (1 - CAL_TOLERANCE))
EDGE = 20e-12                      # source edges, as a PFD output
PFD_RESET = 40e-12                 # up, dn and both fall this long after both rises
SLOT = 1.05e-9                     # from one stop edge to the next start edge
SETTLE = 0.3e-9                    # part of that window left out after a code change
COARSE = [1.6e-9]
BEYOND = [3.6e-9]
R11 = [2.5e-9, 3.2e-9]
R11_FOLLOW = 0.4e-9
CAL_FIRST = 0.5e-9                 # first rising edge of ref in the calibration run
CAL_PERIODS = 2                    # reference periods after the first edge, one whole conversion in any phase
DONE_DELAY = (0.3e-9, 0.9e-9)      # done rises this long after the stop edge
TMAX = ["5p", "3p", "2p"]          # 64 steps a ring cycle at 20 ps; the others are retries after a stall
GLITCH_INTERVAL = 0.5e-9           # about 1.5 ring cycles, so the counter advances at every start phase
GLITCH_COUNT = 95
GLITCH_MOVE = 1 / 90               # of a ring cycle from one start to the next, 0.18 steps
GLITCH_REARM = 10e-12              # least time from the rise of armed to the next start edge
GLITCH_SETTLE = 4e-9               # the probe's first start; the idle ring cycle is steady from about 2.4 ns
GLITCH_IDLE = 1.5e-9               # idle ring time before that start, for the idle ring cycle
BIAS_NODES = ("ptdc", "pbias", "nbias", "xbias.tdc_mid")
GLITCH_TMAX = ["5p", "4p", "3p", "2p"]

bench = Bench("tdc")
VDD = bench.vdd
RING_PORTS = " ".join(f"p{k}" for k in range(8)) + " " + " ".join(f"n{k}" for k in range(8))
CODE_PINS = "range0 range1 trim0 trim1 trim2 trim3 trim4"


def run(name, deck, steps=TMAX):
    """Run one deck, again with the smaller step after a stall."""
    for tmax in steps:
        try:
            return bench.run(name, deck.replace("TMAX", tmax))
        except StallError:
            continue
    raise SystemExit(f"tdc: time step stall in {name} at every step size")


def header(title):
    return "\n".join([title, bench.includes(CELLS).rstrip(),
                      "vdd vdd 0 {vdd}",
                      "vbias vdd_bias 0 {vdd}",
                      "vss vss 0 0",
                      "ven en_src 0 {vdd}",
                      "Ren en_src en {1k*rscale}",
                      "xbias en pbias nbias pico ptdc vdd_bias vss bias",
                      "Cw_ptdc ptdc vss {1f*wire}",
                      "Cw_en en vss {1f*wire}",
                      ".options method=trap"]) + "\n"


def code_bits(setting):
    """Pin levels of (range, trim) in the order of CODE_PINS."""
    selected, trim = setting
    return [VDD * ((selected >> bit) & 1) for bit in range(2)] + [VDD * ((trim >> bit) & 1) for bit in range(5)]


def code_sources(schedule):
    """Range and trim bits as PWL sources through 1 kohm; schedule is a list of (time, (range, trim))."""
    lines = []
    levels = [code_bits(setting) for _, setting in schedule]
    for index, pin in enumerate(CODE_PINS.split()):
        points = [f"0 {levels[0][index]}"]
        for (start, _), before, after in zip(schedule[1:], levels, levels[1:]):
            points.append(f"{start * 1e12:.1f}p {before[index]} {(start + EDGE) * 1e12:.1f}p {after[index]}")
        lines.append(f"v{pin} {pin}_src 0 pwl({' '.join(points)})")
        lines.append(f"R{pin} {pin}_src {pin} 1k")
        lines.append(f"Cw_{pin} {pin} vss {{1f*wire}}")
    return "\n".join(lines) + "\n"


# Ring-only decks

def ring_deck(settings, hint=False, operating_point=False):
    """Ring on the bias with range and trim stepped; hint gives the solver the latched state that the start holds,
    and operating_point prints the bias point for the conversion decks."""
    spans = tm.ring_windows(settings)
    stop = spans[-1][1]
    lines = [header("* TDC bench, ring step against range and trim"),
             code_sources([(start, setting) for (start, _), setting in zip(spans, settings)])]
    lines.append(f"xring ptdc {CODE_PINS} en {RING_PORTS} vdd vss tdcring")

    # Stand in for the sampler loads
    for k in range(8):
        for node in (f"p{k}", f"n{k}"):
            for side in ("a", "b"):
                lines.append(f"Nload_{node}_{side} load_{node}_{side} {node} load_tail vss nmos_rvt nfin=2")
                lines.append(f"Rload_{node}_{side} load_{node}_{side} vdd {{20k*rscale}}")
            lines.append(f"Cw_{node} {node} vss {{1f*wire}}")
    lines.append("vload_tail load_tail 0 0.1")
    lines.append("Nload_count_p count p7 vdd vdd pmos_rvt nfin=1")
    lines.append("Nload_count_n count p7 vss vss nmos_rvt nfin=1")
    lines.append("Cw_count count vss {0.15f*wire}")
    lines.append("Nload_ref_a ref_mid ptdc vdd vdd pmos_rvt nfin=2")
    lines.append("Nload_ref_b nref ptdc ref_mid vdd pmos_rvt nfin=2")
    lines.append("Nload_ref_n nref nref vss vss nmos_rvt nfin=16")
    lines.append("Cw_ref_mid ref_mid vss {0.15f*wire}")
    lines.append("Cw_nref nref vss {0.15f*wire}")

    # Start the ring from an unequal state, because its operating point has p equal to n
    lines.append(f".ic v(p0)={VDD} v(n0)=0")
    if hint:
        lines.append(".nodeset " + " ".join(f"v(p{k})={VDD} v(n{k})=0" for k in range(1, 8)))
    lines.append(".control")
    lines.append("set num_threads=1")
    if operating_point:
        lines.append("op")
        lines.append("print all")
    lines.append("save p0 n0")
    lines.append(f"tran 1p {stop * 1e9:.3f}n 0 TMAX")
    lines.append("let ring = v(p0) - v(n0)")
    lines.append("wrdata ring.dat ring")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ring_run(name, settings):
    # At ff the operating point under the start's .ic failed at every step size in one ring deck
    # (every node NaN after gmin and source stepping); the solver then starts from the latched state
    operating_point = name == "ring_range"
    try:
        folder, text = run(name, ring_deck(settings, operating_point=operating_point))
    except SystemExit as error:
        bench.log(f"{error}; again with the latched state as the solver's first guess")
        folder, text = run(f"{name}_hinted", ring_deck(settings, hint=True, operating_point=operating_point))
    t, waves = tm.read_wrdata(os.path.join(folder, "ring.dat"), ["ring"])
    steps = {}
    for setting, (start, stop) in zip(settings, tm.ring_windows(settings)):
        steps[setting] = tm.ring_step(t, waves["ring"], start + SETTLE, stop)
    bench.log(f"{name}: " + ", ".join(f"range {r} trim {c}: {s * 1e12:.2f} ps" for (r, c), s in steps.items()))
    return steps, text


def bias_point(text):
    """Node voltages of the bias block from the operating point printed by a ring deck."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(xbias\.[\w.]+|pbias|nbias|pico|ptdc)\s+=?\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if any(node not in values for node in ("pbias", "nbias", "pico", "ptdc")):
        raise SystemExit("tdc: no operating point of the bias in the ring log")
    return values


def calibrate(extra=((0, 0),)):
    """Range and trim as the start-up calibration finds them, and the bias point of the range deck."""
    setting, steps, text = tm.calibrate_ring(ring_run, LONGEST_STEP, extra=list(extra))
    return setting, steps, bias_point(text)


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


def conversion_deck(name, setting, events, ics, stop, cal=False, ring=False, armed=False, ends=False,
                    current=False):
    """Ring and sampler on the bias; ring saves the stage differences, armed the sampler's armed latch,
    ends reports the bias nodes at the end and current the supply current."""
    lines = [header(f"* TDC bench, conversions {name}"), code_sources([(0.0, setting)])]
    raw = " ".join(f"raw{i}" for i in range(tm.RAW_BITS))
    lines.append(f"xring ptdc {CODE_PINS} en {RING_PORTS} vdd vss tdcring")
    lines.append(f"xsample up dn both ref cal ptdc {CODE_PINS} {RING_PORTS}")
    lines.append(f"+ {raw} vdd vss tdcsample")
    lines.append(f"vcal cal 0 {VDD if cal else 0}")

    # Drive up, dn and both through 50 ohm
    for signal, points in pfd_waves(events).items():
        text = " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in points)
        lines.append(f"v{signal} {signal}_src 0 pwl({text})")
        lines.append(f"R{signal} {signal}_src {signal} 50")
        lines.append(f"Cw_{signal} {signal} vss {{1f*wire}}")

    # Drive ref as the reference buffer would
    if cal:
        width = T_REF / 2 - EDGE
        lines.append(f"vref ref_src 0 pulse(0 {VDD} {CAL_FIRST * 1e9:.3f}n {EDGE * 1e12:.0f}p "
                     f"{EDGE * 1e12:.0f}p {width * 1e12:.0f}p {T_REF * 1e9:.3f}n)")
    else:
        lines.append("vref ref_src 0 0")
    lines.append("Rref ref_src ref 50")
    lines.append("Cw_ref ref vss {1f*wire}")

    # Load the nets between blocks
    for node in RING_PORTS.split() + raw.split():
        lines.append(f"Cw_{node} {node} vss {{1f*wire}}")
    # Start every driven node at its source value, so that uic does not kick the bias through its capacitors,
    # and hold the bias at its point while the devices' internal nodes charge
    driven = dict(ics, vdd=VDD, vdd_bias=VDD, en=VDD, ref=0.0, cal=VDD if cal else 0.0, up=0.0, dn=0.0, both=0.0)
    driven.update(dict(zip(CODE_PINS.split(), code_bits(setting))))
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(driven.items())))
    lines += start_hold(ics)
    # Keep only the vectors that are read
    kept = raw.split() + (RING_PORTS.split() if ring else []) + (["xsample.armed"] if armed else [])
    kept += list(BIAS_NODES) if ends else []
    kept += ["vdd#branch"] if current else []
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save " + " ".join(kept))
    lines.append(f"tran 1p {stop * 1e9:.3f}n 0 TMAX uic")
    lines.append(f"wrdata conv.dat {raw}")
    if ring:
        for k in range(8):
            lines.append(f"let stage{k} = v(p{k}) - v(n{k})")
        lines.append("wrdata ring.dat " + " ".join(f"stage{k}" for k in range(8)))
    if armed:
        lines.append("wrdata armed.dat v(xsample.armed)")
    if current:
        lines.append(f"meas tran tdc_current avg i(vdd) from=0.5n to={stop * 1e9:.3f}n")
    if ends:
        for node in BIAS_NODES:
            lines.append(f"meas tran end_{node.split('.')[-1]} find v({node}) at={stop * 1e9 - 0.01:.3f}n")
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
    return events, first


def r11_schedule(start):
    """Each case is a conversion near the capture window and a start one reference period
    later. That start is ignored when the sampler is still busy and converted when it has
    re-armed, so the next case waits for the follow-up's own conversion."""
    cases, events, first = [], [], start
    for interval in R11:
        follow = max(first + T_REF, first + interval + PFD_RESET + 2 * EDGE + 0.05e-9)
        events += [(first, interval), (follow, R11_FOLLOW)]
        cases.append(dict(first_time=first, interval=interval, follow_time=follow,
                          follow_interval=R11_FOLLOW))
        first = follow + R11_FOLLOW + SLOT
    return cases, events, follow + R11_FOLLOW + DONE_DELAY[1] + 0.1e-9


def probe_schedule():
    """A settling conversion, a long idle run while ptdc settles, then three starts of the glitch
    sweep's kind one base period apart."""
    period = GLITCH_INTERVAL + SLOT
    firsts = [GLITCH_SETTLE + k * period for k in range(3)]
    events = [(0.5e-9, 0.2e-9)] + [(moment, GLITCH_INTERVAL) for moment in firsts]
    return events, firsts[-1] + GLITCH_INTERVAL + 1.25e-9


def glitch_schedule(period, start=0.5e-9):
    """A settling conversion, then GLITCH_COUNT starts one period apart at GLITCH_INTERVAL.
    The run ends once the last conversion's done can have risen."""
    events = [(start, 0.2e-9)]
    first = start + 0.2e-9 + SLOT
    for _ in range(GLITCH_COUNT):
        events.append((first, GLITCH_INTERVAL))
        first += period
    return events, events[-1][0] + GLITCH_INTERVAL + DONE_DELAY[1] + 0.05e-9


def start_instant(first):
    """Mid-swing of the first PFD edge."""
    return first + EDGE / 2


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


def conversions(folder, done_ends=False):
    names = [f"raw{i}" for i in range(tm.RAW_BITS)]
    t, waves = tm.read_wrdata(os.path.join(folder, "conv.dat"), names)
    words = tm.raw_words(t, [waves[name] for name in names], VDD / 2)
    results = decode(words) if words else []
    if done_ends:
        ends = tm.crossings(t, waves[f"raw{tm.DONE_BIT}"], VDD / 2, rising=False)
        for item in results:
            later = ends[ends > item["time"]]
            item["end"] = float(later[0]) if later.size else None
    return results


def stop_edge(first, interval):
    return first + abs(interval)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def cpu_minutes(before):
    """CPU of every ngspice run and decoder call since before, in minutes."""
    return (children_cpu() - before) / 60


def main():
    started = time.time()
    used = children_cpu()
    bench.log(f"corner {bench.corner}, vdd {VDD}")

    # Calibrate range and trim as the start-up sequence would
    setting, steps, ics = calibrate()
    step = steps[setting]
    bench.log(f"range {setting[0]}, trim {setting[1]}, ring step {step * 1e12:.2f} ps")

    # Read one reference period in calibration mode
    cal_stop = CAL_FIRST + CAL_PERIODS * T_REF + DONE_DELAY[1]
    folder, _ = run("cal", conversion_deck("cal", setting, [], ics, cal_stop, cal=True))
    found = tm.cal_conversions(conversions(folder), CAL_FIRST, T_REF, *DONE_DELAY)
    readings = [tm.cal_reading(item["d"]) for item in found]
    bench.log(f"cal readings {readings}")
    if not readings:
        raise SystemExit("tdc: the calibration run gave no conversion")

    # Sweep the interval over both signs, then the R11 cases
    fine = [k * step for k in range(-2, 3)]
    coarse = [sign * value for value in COARSE for sign in (1, -1)]
    events_a, next_start = schedule(fine + coarse + BEYOND)
    cases, events_b, stop = r11_schedule(next_start)
    events = events_a + events_b
    folder, text = run("sweep", conversion_deck("sweep", setting, events, ics, stop, current=True))
    results = conversions(folder)

    # Match conversions with their intervals
    stops = [stop_edge(first_edge, interval) for first_edge, interval in events]
    owned, rest = tm.assign(stops, results, *DONE_DELAY)
    extra = len(rest)
    points, missing = [], 0
    for (first_edge, interval), found in zip(events_a[1:], owned[1:len(events_a)]):
        if len(found) != 1:
            missing += 1
            bench.log(f"sweep: interval {interval * 1e12:.0f} ps gave {len(found)} conversions")
            continue
        points.append(dict(interval=interval, **found[0]))
    for index, case in enumerate(cases):
        case["first"] = owned[len(events_a) + 2 * index]
        case["follow"] = owned[len(events_a) + 2 * index + 1]
    for item in points:
        bench.log(f"interval {item['interval'] * 1e12:8.1f} ps: d {item['d']:3d} sign {item['sign']} "
                  f"mag {item['mag']:3d} e8 {item['e8']:5d}")
    for case in cases:
        first = [(item["d"], item["mag"]) for item in case["first"]]
        follow = [item["mag"] for item in case["follow"]]
        bench.log(f"r11 {case['interval'] * 1e12:.0f} ps: d and mag {first}, follow-up mag {follow}")

    # Fit over the sweep up to one reference period, the R11 conversions included
    window = [dict(interval=case["interval"], **case["first"][0]) for case in cases if len(case["first"]) == 1]
    inside = [p for p in points + window if 3 * step < abs(p["interval"]) <= T_REF + 1e-12]
    lsb, offset = tm.fit_lsb([p["interval"] for p in inside], [p["d"] - 2 for p in inside])
    ranged = [p for p in points + window if abs(p["interval"]) > 3 * step]
    span = tm.range_of([p["interval"] for p in ranged], [p["d"] - 2 for p in ranged], lsb, offset)
    signs = tm.sign_errors([p["interval"] for p in points], [p["sign"] for p in points], lsb)
    zero = tm.near_zero_error([p["interval"] for p in points], [p["e8"] for p in points], lsb)
    r11 = tm.r11_errors(cases, lsb, offset)
    current = re.search(r"tdc_current\s*=\s*([-+0-9.eE]+)", text)
    if current is None:
        raise SystemExit("tdc: supply current was not measured")
    power = abs(float(current.group(1))) * VDD

    print(f"tdc_range = {setting[0]}")
    print(f"tdc_trim = {setting[1]}")
    print(f"cal_steps = {readings[-1]}")
    print(f"ring_step_ps = {step * 1e12:.3f}")
    print(f"ring_step_slowest_ps = {steps[(0, 0)] * 1e12:.3f}")
    print(f"ring_step_fastest_ps = {steps[(3, 31)] * 1e12:.3f}")
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"offset_steps = {offset:.3f}")
    print(f"range_ns = {span * 1e9:.3f}")
    print(f"sign_errors = {signs}")
    print(f"near_zero_max_steps = {zero:.3f}")
    print(f"r11_errors = {r11}")
    print(f"missing_conversions = {missing}")
    print(f"extra_conversions = {extra}")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"bench_cpu_minutes = {cpu_minutes(used):.2f}")
    bench.log(f"done in {time.time() - started:.0f} s, ngspice CPU {bench.cpu / 60:.2f} minutes")


def ring_stages(folder):
    names = [f"stage{k}" for k in range(8)]
    t, waves = tm.read_wrdata(os.path.join(folder, "ring.dat"), names)
    return t, [waves[name] for name in names]


def glitch():
    """Sweep the start across one ring cycle at a fixed interval and report the code spread."""
    started = time.time()
    used = children_cpu()
    bench.log(f"corner {bench.corner}, vdd {VDD}, glitch sweep")
    setting, steps, ics = calibrate(extra=())
    bench.log(f"range {setting[0]}, trim {setting[1]}, ring step {steps[setting] * 1e12:.2f} ps")

    # Probe the ring's idle cycle and the start's move per base period
    probe, stop = probe_schedule()
    folder, text = run("probe", conversion_deck("probe", setting, probe, ics, stop, ring=True, armed=True, ends=True),
                       GLITCH_TMAX)
    results = conversions(folder, done_ends=True)
    stops = [stop_edge(first_edge, interval) for first_edge, interval in probe]
    owned, _ = tm.assign(stops, results, *DONE_DELAY)
    if any(len(found) != 1 for found in owned) or any(found[0]["end"] is None for found in owned):
        raise SystemExit(f"tdc: the phase probe gave {[len(found) for found in owned]} conversions")
    busy = max(found[0]["end"] - edge for edge, found in zip(stops, owned))

    # Take the sampler as busy until armed rises again, which comes 0.12 to 0.18 ns after done ends
    t, waves = tm.read_wrdata(os.path.join(folder, "armed.dat"), ["armed"])
    rises = tm.rises_after(tm.crossings(t, waves["armed"], VDD / 2, rising=True),
                           [found[0]["end"] for found in owned])
    rearmed = max(rise - edge for edge, rise in zip(stops, rises))
    t, stages = ring_stages(folder)
    cycle = 16 * tm.ring_step(t, stages[0], GLITCH_SETTLE - GLITCH_IDLE, GLITCH_SETTLE)
    marks = tm.since_rise(t, stages[0], [start_instant(first_edge) for first_edge, _ in probe[1:]])
    moves = [(later - earlier) % cycle for earlier, later in zip(marks, marks[1:])]
    period = tm.sweep_period(GLITCH_INTERVAL + SLOT, moves, cycle, GLITCH_MOVE,
                             GLITCH_INTERVAL + rearmed + GLITCH_REARM)
    bench.log(f"probe: idle ring cycle {cycle * 1e12:.2f} ps, done ends {busy * 1e9:.3f} ns and armed rises "
              f"{rearmed * 1e9:.3f} ns after stop, "
              f"start moves {', '.join(f'{move * 1e12:.2f}' for move in moves)} ps a base period, "
              f"sweep period {period * 1e9:.4f} ns")

    # Start the sweep from the settled bias of the probe
    for node in BIAS_NODES:
        found = re.search(rf"^end_{node.split('.')[-1]}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if found is None:
            raise SystemExit(f"tdc: the probe did not report {node} at its end")
        bench.log(f"{node}: {ics[node]:.6f} V from the ring run, {float(found.group(1)):.6f} V settled")
        ics[node] = float(found.group(1))

    # Sweep the start
    events, stop = glitch_schedule(period)
    folder, _ = run("glitch", conversion_deck("glitch", setting, events, ics, stop, ring=True, armed=True), GLITCH_TMAX)
    results = conversions(folder, done_ends=True)
    stops = [stop_edge(first_edge, interval) for first_edge, interval in events]
    owned, rest = tm.assign(stops, results, *DONE_DELAY)
    taken = [(first_edge, found[0]) for (first_edge, _), found in zip(events[1:], owned[1:]) if len(found) == 1]
    bench.log(f"glitch: {len(taken)} of {GLITCH_COUNT} starts converted once, {len(rest)} stray conversions")
    if len(taken) < 2:
        raise SystemExit("tdc: the glitch sweep gave fewer than two conversions")
    t, stages = ring_stages(folder)
    phases = tm.ring_phases(t, stages, [start_instant(first_edge) for first_edge, _ in taken])
    for phase, (first_edge, item) in sorted(zip(phases, taken), key=lambda pair: pair[0]):
        bench.log(f"phase {phase * 16:6.3f} steps, start at {first_edge * 1e9:8.3f} ns: "
                  f"start code {item['start']:3d}, stop code {item['stop']:3d}, d {item['d']:3d}")
    # Show that each start found the sampler cleared and armed again after the conversion before
    instants = [start_instant(first_edge) for first_edge, _ in taken]
    ends = [item["end"] for _, item in taken]
    margins = tm.rearm_margins(instants, ends)
    t, waves = tm.read_wrdata(os.path.join(folder, "armed.dat"), ["armed"])
    armed = tm.armed_margins(instants, ends, tm.crossings(t, waves["armed"], VDD / 2, rising=True))
    codes = [item["d"] for _, item in taken]
    spread = tm.code_spread(codes)
    gap = tm.phase_gap(phases) * 16
    moves = np.diff(phases) % 1.0
    bench.log(f"glitch: d from {min(codes)} to {max(codes)}, phase moves {moves.min() * 16:.3f} to "
              f"{moves.max() * 16:.3f} steps a start, done ended {min(margins) * 1e9:.3f} to "
              f"{max(margins) * 1e9:.3f} ns and armed rose {min(armed) * 1e9:.3f} to {max(armed) * 1e9:.3f} ns "
              f"before the next start")

    print(f"glitch_tdc_range = {setting[0]}")
    print(f"glitch_tdc_trim = {setting[1]}")
    print(f"glitch_interval_ns = {GLITCH_INTERVAL * 1e9:.3f}")
    print(f"glitch_spread_codes = {spread}")
    print(f"glitch_conversions = {len(taken)}")
    print(f"glitch_phase_gap_steps = {gap:.3f}")
    print(f"glitch_stray_conversions = {len(rest)}")
    print(f"glitch_rearm_min_ns = {min(margins) * 1e9:.3f}")
    print(f"glitch_armed_margin_min_ns = {min(armed) * 1e9:.3f}")
    print(f"bench_cpu_minutes = {cpu_minutes(used):.2f}")
    bench.log(f"done in {time.time() - started:.0f} s, ngspice CPU {bench.cpu / 60:.2f} minutes")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["glitch"]:
            glitch()
        elif sys.argv[1:]:
            raise SystemExit(f"tdc: unknown mode {' '.join(sys.argv[1:])}")
        else:
            main()
    except tm.MeasureError as error:
        raise SystemExit(f"tdc: {error}")
