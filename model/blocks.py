"""Block measurements for the loop model"""

import os
import re
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from benchlib import start_hold  # noqa: E402
from waveform import MeasureError, crossings, read_wrdata  # noqa: E402

RING_NODES = [f"op{k}" for k in range(4)] + [f"on{k}" for k in range(4)]
TDC_NODES = [f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)]
OSC_SETTLE = 0.35e-9
RING_WINDOW = 2.0e-9
RING_SLOW_WINDOW = 4.0e-9            # three half periods at 110 ps a step, range 0 with doubled wire loads
RING_FAST_WINDOW = 1.4e-9             # ranges 1 to 3, three half periods at 42 ps a step
RING_SETTLE = 0.3e-9
SIGN_TAIL = 1.0e-9                    # the last done comes within 1 ns of its stop edge
EDGE = 20e-12


def bits(name, value, width):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def dac_levels(code):
    levels = {f"therm{i}": int((code >> 5) > i) for i in range(31)}
    levels.update(bits("bin", code & 31, 5))
    return levels


class Cells:
    """Port lists of the blocks, read from the netlist that a deck includes."""

    def __init__(self, netlist, folder=os.path.join(ROOT, "circuits")):
        self.ports = {}
        texts = []
        with open(netlist) as handle:
            texts.append(handle.read())
        for name in sorted(os.listdir(folder)):
            if name.endswith(".sp"):
                with open(os.path.join(folder, name)) as handle:
                    texts.append(handle.read())
        for text in texts:
            text = re.sub(r"\n\+", " ", text)
            for match in re.finditer(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE):
                cell = match.group(1).lower()
                if cell not in self.ports:
                    self.ports[cell] = [port.lower() for port in match.group(2).split() if "=" not in port]

    def has(self, cell, port):
        return port in self.ports.get(cell, [])

    def instance(self, name, cell, nets=None):
        """One instance line; ports not named in nets take a net of their own name."""
        if cell not in self.ports:
            raise MeasureError(f"no subcircuit {cell} in the netlist")
        nets = nets or {}
        supplies = {"vdd": "vdd", "vss": "0", "avdd": "vdd", "avss": "0"}
        names = [nets.get(port, supplies.get(port, port)) for port in self.ports[cell]]
        return f"{name} {' '.join(names)} {cell}"


# Deck pieces

def header(bench, title, cells):
    return "\n".join([title, bench.includes(cells), "vdd vdd 0 {vdd}", ".options method=trap rshunt=1e10"]) + "\n"


def code_sources(levels, wired=()):
    """Static code bits through 1 kohm, as a logic output drives them, with their wire load."""
    return stepped_sources([(0.0, levels)], wired)


def oscillator_levels(irange, band, code, kp=16, up=0, dn=0, div_sel=2):
    levels = {"en": 1, "clk_en": 1, "force_up": 0, "pfd_en": 0}
    levels.update(bits("band", band, 4))
    levels.update(bits("irange", irange, 3))
    levels.update(dac_levels(code))
    levels.update(bits("kp", kp, 5))
    levels.update({"sel0": div_sel & 1, "sel1": div_sel >> 1, "up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn})
    return levels


def stepped_sources(schedule, wired=()):
    """Code bits through 1 kohm with their wire load; a bit that changes steps at its segment's start.

    schedule is a list of (start time, levels).
    """
    lines = []
    for name in sorted(schedule[0][1]):
        values = [levels[name] for _, levels in schedule]
        if all(value == values[0] for value in values):
            lines.append(f"v{name} {name}_src 0 {{{values[0]}*vdd}}")
        else:
            points = [f"0 {{{values[0]}*vdd}}"]
            for (start, _), before, after in zip(schedule[1:], values, values[1:]):
                if before != after:
                    points.append(f"{start * 1e12:.1f}p {{{before}*vdd}} {(start + EDGE) * 1e12:.1f}p {{{after}*vdd}}")
            lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_src {name} {{1k*rscale}}")
        lines.append(f"cw{name} {name} 0 {{1f*wire}}")
    for name in wired:
        lines.append(f"cw{name} {name} 0 {{1f*wire}}")
    return "\n".join(lines) + "\n"


def oscillator_deck(bench, cells, bias, segments, lengths, vctl=0.35, div_sel=2, source_stepping=False):
    """Bias, ICO, DAC, prop and restorer, loaded by the divider and the output buffer.

    segments is a list of code sets (irange, band, code and optionally kp, up, dn and
    div_sel), each held for its length. With source_stepping the DC solution skips gmin
    stepping. Returns the deck and the start of every segment.
    """
    starts = [float(sum(lengths[:index])) for index in range(len(segments))]
    schedule = [(start, oscillator_levels(**dict({"div_sel": div_sel}, **codes)))
                for start, codes in zip(starts, segments)]
    wired = ["pbias", "nbias", "pico", "ptdc", "vctl", "clk", "fb", "count"] + RING_NODES
    stop = float(sum(lengths))
    lines = [header(bench, "* lanclk model, oscillator side", ["bias", "prop", "dac", "ico", "restore", "divider",
                                                                "outbuf"]),
             stepped_sources(schedule, wired),
             cells.instance("xbias", "bias"),
             cells.instance("xprop", "prop"),
             cells.instance("xdac", "dac"),
             cells.instance("xico", "ico"),
             cells.instance("xrestore", "restore"),
             cells.instance("xdivider", "divider"),
             cells.instance("xoutbuf", "outbuf"),
             initial(bias),
             "cout clk_out 0 {20f*cscale}",

             # Start from the DC solution with the ring held mid-wave and vctl near its level. Every
             # node inside the current sources then starts settled, where a start under uic left
             # them at zero and the frequency took over 4 ns to come within 0.1 %.
             f".ic v(vdd)={{vdd}} v(vctl)={vctl:.4f} v(op0)=0 v(op1)=0 v(op2)={vctl:.4f} v(op3)={vctl:.4f}"
             f" v(on0)={vctl:.4f} v(on1)={vctl:.4f} v(on2)=0 v(on3)=0",
             ".options gminsteps=0" if source_stepping else "",
             f".tran 1p {stop * 1e9:.3f}n 0 4p",
             ".control", "set num_threads=1", "run", "wrdata osc.txt v(clk) v(vctl)", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts


def ring_window(range_code, trim):
    """Time held at one ring setting; range 0 runs slowest."""
    if range_code > 0:
        return RING_FAST_WINDOW
    return RING_SLOW_WINDOW if trim < 16 else RING_WINDOW


def ring_deck(bench, cells, bias, schedule):
    """TDC ring on the bias, with range and trim stepped through a schedule of (time, range, trim)."""
    lines = [header(bench, "* lanclk model, TDC ring step", ["bias", "tdcring"])]
    lines.append("ven en_src 0 {vdd}")
    lines.append("ren en_src en {1k*rscale}")
    lines.append("cwen en 0 {1f*wire}")
    for field, width, index in (("range", 2, 1), ("trim", 5, 2)):
        for bit in range(width):
            levels = [((entry[index] >> bit) & 1) for entry in schedule]
            points = [f"0 {{{levels[0]}*vdd}}"]
            for entry, before, after in zip(schedule[1:], levels, levels[1:]):
                points.append(f"{entry[0] * 1e12:.1f}p {{{before}*vdd}} {(entry[0] + EDGE) * 1e12:.1f}p {{{after}*vdd}}")
            lines.append(f"v{field}{bit} {field}{bit} 0 pwl({' '.join(points)})")
            lines.append(f"cw{field}{bit} {field}{bit} 0 {{1f*wire}}")
    lines.append(cells.instance("xbias", "bias"))
    lines.append(cells.instance("xring", "tdcring"))

    # load each phase as the sample flip-flops do
    for node in TDC_NODES:
        for part in ("a", "b"):
            lines.append(f"Nload_{node}_{part} 0 {node} 0 0 nmos_rvt nfin=2 "
                         "delvtrand={mismatch*agauss(0,0.01/sqrt(2),1)}")
        lines.append(f"cw{node} {node} 0 {{1f*wire}}")
    lines.append("cwptdc ptdc 0 {1f*wire}")
    stop = schedule[-1][0] + ring_window(*schedule[-1][1:])
    lines += [initial(bias), ".ic v(vdd)={vdd} v(p0)={vdd} v(n0)=0",
              f".tran 1p {stop * 1e9:.3f}n 0 3p uic",
              ".control", "set num_threads=1", "run", "let ring = v(p0) - v(n0)", "wrdata ring.txt ring",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sign_deck(bench, cells, bias, range_code, trim, intervals, first=0.6e-9, slot=1.6e-9, reset=40e-12):
    """Ring and sampler through a list of conversions; positive intervals have UP first.

    The first conversion only settles the sampler after power-up. Returns the deck
    and the stop edge of every conversion.
    """
    lines = [header(bench, "* lanclk model, TDC sign near zero", ["bias", "tdcring", "tdcsample", "saff", "tspc_dff"])]
    lines.append(code_sources(dict(bits("range", range_code, 2), **bits("trim", trim, 5), en=1, ref=0, cal=0)))

    # Hold the ring stopped. The sign comes from up and dn alone, and a running ring
    # forces a step of a few ps through the whole run.
    lines.append("vring_en ring_en 0 0")
    lines.append("cwring_en ring_en 0 {1f*wire}")

    # up, dn and both as the PFD gives them
    waves = {"up": ["0 0"], "dn": ["0 0"], "both": ["0 0"]}
    stops = []
    start = first
    for interval in [0.2e-9] + list(intervals):
        up = start if interval >= 0 else start - interval
        dn = start + interval if interval >= 0 else start
        late = max(up, dn)
        for name, rise in (("up", up), ("dn", dn), ("both", late)):
            waves[name].append(f"{rise * 1e12:.2f}p 0 {(rise + EDGE) * 1e12:.2f}p {{vdd}} "
                               f"{(late + reset) * 1e12:.2f}p {{vdd}} {(late + reset + EDGE) * 1e12:.2f}p 0")
        stops.append(late)
        start += abs(interval) + slot
    for name, points in waves.items():
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_src {name} {{50*rscale}}")
        lines.append(f"cw{name} {name} 0 {{1f*wire}}")

    lines.append(cells.instance("xbias", "bias"))
    lines.append(cells.instance("xring", "tdcring", {"en": "ring_en"}))
    lines.append(cells.instance("xsample", "tdcsample"))
    for node in TDC_NODES + ["ptdc"] + [f"raw{i}" for i in range(42)]:
        lines.append(f"cw{node} {node} 0 {{1f*wire}}")
    stop = stops[-1] + SIGN_TAIL
    lines += [initial(bias), ".ic v(vdd)={vdd} v(p0)={vdd} v(n0)=0",
              f".tran 1p {stop * 1e9:.3f}n 0 3p uic",
              ".control", "set num_threads=1", "run", "wrdata sign.txt v(raw40) v(raw41)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stops[1:]


def sign_readings(path, stops, window=(0.2e-9, 1.0e-9)):
    """raw[40] at the done edge that follows each stop edge."""
    t, data = read_wrdata(os.path.join(path, "sign.txt"), ["sign", "done"])
    level = 0.5 * float(np.max(data["done"]))
    if level <= 0.0:
        raise MeasureError(f"done never rose in {path}")
    done = crossings(t, data["done"], level)
    signs = []
    for stop in stops:
        found = done[(done > stop + window[0]) & (done < stop + window[1])]
        if found.size != 1:
            raise MeasureError(f"{found.size} done edges after the stop at {stop * 1e9:.3f} ns")
        signs.append(int(np.interp(found[0] + 20e-12, t, data["sign"]) > level))
    return signs


def sign_offset(intervals, signs):
    """Interval at which the sign turns from DN first (0) to UP first (1)."""
    if len(intervals) != len(signs) or len(intervals) < 2:
        raise MeasureError("need one sign for each of two or more intervals")
    order = np.argsort(intervals)
    ordered = [signs[index] for index in order]
    values = [intervals[index] for index in order]
    if any(value not in (0, 1) for value in ordered) or ordered != sorted(ordered):
        raise MeasureError(f"the sign does not turn once over the intervals: {ordered}")
    if ordered[0] == 1 or ordered[-1] == 0:
        raise MeasureError(f"the sign does not turn inside the intervals: {ordered}")
    turn = ordered.index(1)
    return 0.5 * (values[turn - 1] + values[turn])


def bias_deck(bench, cells, ramp=20e-9, stop=200e-9):
    """Bias from a cold supply, with vdd and en ramped together, loaded as in the loop."""
    lines = [header(bench, "* lanclk model, bias settling", ["bias"]).replace("vdd vdd 0 {vdd}",
                                                                            f"vdd vdd 0 pwl(0 0 {ramp * 1e9:.1f}n {{vdd}})"),
             f"ven en_src 0 pwl(0 0 {ramp * 1e9:.1f}n {{vdd}})",
             "ren en_src en {1k*rscale}",
             "cwen en 0 {1f*wire}",
             cells.instance("xbias", "bias"),

             # load the gate lines as the ICO, DAC and TDC mirrors do, through sensing sources
             "Nico_load ico_d pico vdd vdd pmos_slvt nfin=55 delvtrand={mismatch*agauss(0,0.01/sqrt(55),1)}",
             "vsico ico_d 0 0.35",
             "Ntdc_a tdc_mid ptdc vdd vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}",
             "Ntdc_b tdc_d ptdc tdc_mid vdd pmos_rvt nfin=32 delvtrand={mismatch*agauss(0,0.01/sqrt(32),1)}",
             "vstdc tdc_d 0 {vdd/2}",
             "Nprop_t prop_tail pbias vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0,0.01/sqrt(4),1)}",
             "vpbias prop_tail 0 0.55",
             "Nprop_u prop_unit nbias 0 0 nmos_lvt nfin=1 delvtrand={mismatch*agauss(0,0.01/sqrt(1),1)}",
             "vnbias prop_unit 0 0.35",
             "cwpico pico 0 {1f*wire}", "cwptdc ptdc 0 {1f*wire}",
             "cwpbias pbias 0 {1f*wire}", "cwnbias nbias 0 {1f*wire}",
             f".tran 50p {stop * 1e9:.1f}n 0 50p",
             ".control", "set num_threads=1", "run", "wrdata bias.txt i(vsico) i(vstdc) v(en)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_op_deck(bench, cells):
    lines = [header(bench, "* lanclk model, bias operating point", ["bias"]),
             "ven en_src 0 {vdd}", "ren en_src en {1k*rscale}",
             cells.instance("xbias", "bias"),
             ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_point(text):
    """Bias node voltages from the printed operating point."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(xbias\.[\w.]+|pbias|nbias|pico|ptdc)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match and "#" not in match.group(1):
            values[match.group(1)] = float(match.group(2))
    if any(node not in values for node in ("pbias", "nbias", "pico", "ptdc")):
        raise MeasureError("no operating point of the bias")
    return values


def initial(bias):
    """Start the bias at its operating point and hold it there while the devices' internal nodes charge.

    The decks run with uic, under which those internal nodes start at zero (benchlib.start_hold).
    """
    lines = [f".ic v({name})={value:.6g}" for name, value in sorted(bias.items())] + start_hold(bias)
    return "\n".join(lines) + "\n"


# Readers

def pair_frequency(edges):
    """Frequency over the largest even number of periods between the edges, or None below two."""
    if edges.size < 3:
        return None
    if edges.size % 2 == 0:
        edges = edges[1:]
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def oscillator_frequencies(path, starts, settle=None):
    """Frequency and mean vctl of every segment after its settling; None for a segment that stopped.

    Successive periods at the restorer output alternate by about 0.4 % (the divider
    loads every other edge), so each count spans whole pairs of periods, from the rising
    and from the falling edges, and the two are averaged.
    """
    settle = OSC_SETTLE if settle is None else settle
    t, data = read_wrdata(os.path.join(path, "osc.txt"), ["clk", "vctl"])
    level = 0.5 * float(np.max(data["clk"]))
    rising = crossings(t, data["clk"], level)
    falling = crossings(t, data["clk"], level, rising=False)
    ends = list(starts[1:]) + [float(t[-1])]
    results = []
    for start, end in zip(starts, ends):
        found = [pair_frequency(edges[(edges > start + settle) & (edges <= end)]) for edges in (rising, falling)]
        found = [value for value in found if value is not None]
        window = (t > start + settle) & (t <= end)
        level = float(np.mean(data["vctl"][window])) if np.any(window) else float("nan")
        results.append((float(np.mean(found)) if found else None, level))
    return results


def ring_steps(path, schedule):
    """Step (half period / 8) of each scheduled range and trim."""
    t, data = read_wrdata(os.path.join(path, "ring.txt"), ["ring"])
    steps = {}
    ends = [entry[0] for entry in schedule[1:]] + [schedule[-1][0] + ring_window(*schedule[-1][1:])]
    for entry, end in zip(schedule, ends):
        start = entry[0] + RING_SETTLE
        stop = end
        edges = np.sort(np.concatenate([crossings(t, data["ring"], 0.0, rising) for rising in (True, False)]))
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < 3:
            raise MeasureError(f"the TDC ring stopped at range {entry[1]}, trim {entry[2]}")
        steps[(entry[1], entry[2])] = float(edges[-1] - edges[0]) / (edges.size - 1) / 8
    return steps


def settling_time(t, current, start, tolerance=0.02):
    """Time from start until the current stays within tolerance of its final value."""
    t = np.asarray(t, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    final = float(np.mean(current[t > t[-1] - 0.1 * (t[-1] - start)]))
    if final <= 0:
        raise MeasureError("the current never rose")
    outside = np.nonzero((np.abs(current - final) > tolerance * final) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size or t[last + 1] > t[-1] - 0.1 * (t[-1] - start):
        raise MeasureError("the current had not settled by the end of the run")
    return float(t[last + 1] - start)


def bias_settling(path):
    """From en at half supply until both mirror currents stay within 2 % of their final value."""
    t, data = read_wrdata(os.path.join(path, "bias.txt"), ["pico", "ptdc", "en"])
    final = float(data["en"][-1])
    rising = crossings(t, data["en"], final / 2)
    if rising.size == 0:
        raise MeasureError("en never rose")
    start = float(rising[0])
    return max(settling_time(t, data["pico"], start), settling_time(t, data["ptdc"], start))
