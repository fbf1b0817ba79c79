"""Block measurements at one corner"""

import math

import blocks
import fit
from benchlib import StallError
from loop_equations import F_REF

PROBE_KP = 16
DAC_PROBE = 128
TARGETS = {8: 8 * F_REF, 12: 12 * F_REF, 16: 16 * F_REF}
DIV_SEL = {8: 0, 12: 1, 16: 2}
TRAINING_RUNS = [("ico_r4_bands", [(4, 8, 512), (4, 0, 512), (4, 12, 512), (4, 15, 512)]),
                 ("ico_r4_b8_d1023", [(4, 8, 1023)]),
                 ("ico_r1_b8_d512", [(1, 8, 512)]),
                 ("ico_r7_b8_d512", [(7, 8, 512)]),
                 ("ico_r2_b12_d512", [(2, 12, 512)])]

# Size the oscillator segments
ROUGH_LAW = {"scale": 2.38e9, "power": 0.633, "dac_share": 5e-4, "band_share": 0.088, "band_power": 1.27}
SPREAD = 0.7                        # lowest training frequency against the rough law, over the corners
NEAR = 0.85                         # lowest frequency against the first fit's own
DN_DROP = 0.75                      # DN held at the probe kp against the rest frequency
WINDOW_PERIODS = 2.6
MIN_WINDOW = 0.4e-9
RING_SCHEDULE = [(0, 0), (0, 16), (0, 31), (1, 16), (2, 16), (3, 16), (2, 4)]
SIGN_INTERVALS = [1.2, -0.6, 0.8, 0.4]

# The sampler rearms 0.72 ns after a start at tt. At ss conversions 1.05 ns apart lost
# their done, so ss and every other crossing keep the slow slot.
SIGN_SLOT = {"tt": 1.1e-9, "ff": 1.1e-9}
SIGN_SLOW_SLOT = 1.6e-9
BIAS = {}
DC_START = {"source_stepping": False}


def window(frequency):
    """Segment length that holds WINDOW_PERIODS periods after the settling, at the lowest likely frequency."""
    return blocks.OSC_SETTLE + max(MIN_WINDOW, WINDOW_PERIODS / frequency)


def run_segments(bench, cells, name, segments, lengths, vctl=0.35, div_sel=2):
    """One oscillator run through a list of code sets; returns (frequency, vctl) of each.

    Where gmin stepping fails on the DC solution (seven of eleven runs at ss), ngspice
    goes on to source stepping after 40 to 50 s, while source stepping alone takes about
    6 s. Once a run has needed it, later runs start with it, and return to gmin stepping
    where source stepping alone fails (as it does at tt and ff).
    """
    while True:
        deck, starts = blocks.oscillator_deck(bench, cells, BIAS, segments, lengths, vctl=vctl, div_sel=div_sel,
                                              source_stepping=DC_START["source_stepping"])
        try:
            path, text = bench.run(name, deck)
        except (SystemExit, StallError) as error:
            if not DC_START["source_stepping"]:
                raise
            bench.log(f"{name}: source stepping alone found no DC solution ({error}), so gmin stepping again")
            DC_START["source_stepping"] = False
            continue
        if "source stepping completed" in text.lower():
            DC_START["source_stepping"] = True
        break
    found = blocks.oscillator_frequencies(path, starts)
    for codes, (f, level) in zip(segments, found):
        extra = "".join(f", {key} {codes[key]}" for key in ("kp", "up", "dn", "div_sel") if key in codes)
        bench.log(f"{name}: irange {codes['irange']}, band {codes['band']}, DAC {codes['code']}{extra}: "
                  + (f"{f / 1e9:.4f} GHz, vctl {level:.3f} V" if f else "no oscillation"))
    return found


def nearest_vctl(points, irange):
    """vctl of the measured point at the nearest irange, as the start of the next run."""
    return min(points, key=lambda point: abs(point["irange"] - irange))["vctl"]


def measure_ico(bench, cells):
    """Training points, then the codes of each N and 128 codes above them, then the prop probe.

    Code sets that differ in band alone share one run. A change of irange or of the DAC
    code leaves the ICO 0.05 to 1.5 % off 0.5 ns later and still moving, while a fresh
    run from its DC solution is within 0.1 % by then, so those get runs of their own.
    """
    points = []
    for name, group in TRAINING_RUNS:
        segments = [{"irange": irange, "band": band, "code": code} for irange, band, code in group]
        lengths = [window(SPREAD * fit.ico_frequency(ROUGH_LAW, irange, band, code)) for irange, band, code in group]
        found = run_segments(bench, cells, name, segments, lengths,
                             vctl=nearest_vctl(points, group[0][0]) if points else 0.35)
        for codes, (f, level) in zip(segments, found):
            if f is None:
                raise blocks.MeasureError(f"the ICO did not oscillate at {codes}")
            points.append(dict(codes, f=f, vctl=level))
    first = fit.fit_ico(points)

    # check the first fit at the codes of each N and 128 codes above, then train on them too
    operating = {n: fit.codes_for(first, target) for n, target in TARGETS.items()}
    held = []
    for n, (irange, band, code) in operating.items():
        for value in (code, min(code + DAC_PROBE, 1023)):
            if n == 16 and value == code:
                continue
            codes = {"irange": irange, "band": band, "code": value}
            (f, _), = run_segments(bench, cells, f"ico_n{n}_d{value}", [codes],
                                   [window(NEAR * fit.ico_frequency(first, irange, band, value))],
                                   vctl=nearest_vctl(points, irange), div_sel=DIV_SEL[n])
            if f is None:
                raise blocks.MeasureError(f"the ICO did not oscillate at the codes of N = {n}")
            held.append(dict(codes, f=f))

    # probe the proportional path at the 5.0 GHz codes, after their rest point in the same run
    irange, band, code = operating[16]
    rest = {"irange": irange, "band": band, "code": code}
    guess = fit.ico_frequency(first, irange, band, code)
    for kp in (PROBE_KP, PROBE_KP // 2, PROBE_KP // 4):
        segments = [rest, dict(rest, kp=kp, up=1), dict(rest, kp=kp, dn=1)]
        lengths = [window(NEAR * guess), window(NEAR * guess), window(NEAR * DN_DROP * guess)]
        (f_rest, _), (f_up, _), (f_down, _) = run_segments(bench, cells, f"ico_n16_prop_kp{kp}", segments, lengths,
                                                           vctl=nearest_vctl(points, irange))
        if f_rest is None or f_up is None:
            raise blocks.MeasureError("the ICO stopped at the 5.0 GHz codes or with UP held")

        # halve kp when DN held at full strength stops the ICO at the lowest irange
        if f_down is not None:
            break
        bench.log(f"prop probe at kp {kp}: DN stopped the ICO")
    else:
        raise fit.FitError("DN stops the ICO at every probe kp")
    if not f_down < f_rest < f_up:
        raise fit.FitError("UP and DN do not move the ICO frequency in opposite directions")
    held.insert(4, dict(rest, f=f_rest))

    params = fit.fit_ico(points + held, start=first)
    params["held_out_pct"] = fit.held_out_error(first, held)
    params["first_rms_error_pct"] = first["rms_error_pct"]
    params["operating"] = {str(n): list(codes) for n, codes in operating.items()}
    for index, n in enumerate(TARGETS):
        low, high = held[2 * index:2 * index + 2]
        params[f"dac_step_n{n}_hz"] = (high["f"] - low["f"]) / (high["code"] - low["code"])
        params[f"f_n{n}_hz"] = low["f"]

    # solve the prop units with the law matched at the probe point
    scale = f_rest / fit.ico_frequency(params, irange, band, code)
    local = dict(params, scale=params["scale"] * scale)
    shares = fit.fit_prop(local, irange, band, code, kp, f_up, f_down)
    params["prop_up_share"] = shares["prop_up_share"]
    params["prop_down_share"] = shares["prop_down_share"]
    params["prop_up_hz"] = (f_up - f_rest) / kp
    params["prop_down_hz"] = (f_rest - f_down) / kp
    params["prop_probe_kp"] = kp
    return params


def measure_ring(bench, cells):
    """Step against trim at the lowest range, one trim at the others, and one held-out point."""
    ranges = 4 if cells.has("tdcring", "range0") else 1
    settings = [entry for entry in RING_SCHEDULE if entry[0] < ranges]
    schedule, start = [], 0.0
    for range_code, trim in settings:
        schedule.append((start, range_code, trim))
        start += blocks.ring_window(range_code, trim)
    path, _ = bench.run("tdc_ring", blocks.ring_deck(bench, cells, BIAS, schedule))
    steps = blocks.ring_steps(path, schedule)
    for (range_code, trim), step in sorted(steps.items()):
        bench.log(f"tdc ring: range {range_code}, trim {trim}: {step * 1e12:.2f} ps")
    held = {key: steps.pop(key) for key in [(2, 4)] if key in steps}
    ring = fit.fit_ring(steps)
    ring["ranges"] = ranges
    errors = [100 * (fit.ring_step(ring, range_code, trim) / step - 1) for (range_code, trim), step in held.items()]
    ring["held_out_pct"] = max(errors, key=abs)
    return ring


def measure_sign(bench, cells, ring, target=20e-12):
    """Sign of a handful of conversions inside one step of zero, at the ring code nearest the target step."""
    codes = [(range_code, trim) for range_code in range(ring["ranges"]) for trim in range(32)]
    range_code, trim = min(codes, key=lambda code: abs(fit.ring_step(ring, *code) - target))
    step = fit.ring_step(ring, range_code, trim)
    intervals = [fraction * step for fraction in SIGN_INTERVALS]
    deck, stops = blocks.sign_deck(bench, cells, BIAS, range_code, trim, intervals,
                                   slot=SIGN_SLOT.get(bench.corner, SIGN_SLOW_SLOT))
    path, _ = bench.run("tdc_sign", deck)
    signs = blocks.sign_readings(path, stops)
    for interval, sign in zip(intervals, signs):
        bench.log(f"tdc sign: interval {interval * 1e12:+6.2f} ps reads {'UP' if sign else 'DN'} first")
    offset = blocks.sign_offset(intervals, signs)
    bench.log(f"tdc sign turns at {offset * 1e12:+.2f} ps (range {range_code}, trim {trim}, step {step * 1e12:.2f} ps)")
    return {"offset_s": offset, "range": range_code, "trim": trim, "step_s": step,
            "intervals_s": intervals, "signs": signs}


def measure_bias(bench, cells):
    path, _ = bench.run("bias_settle", blocks.bias_deck(bench, cells))
    settle = blocks.bias_settling(path)
    bench.log(f"bias settles in {settle * 1e9:.1f} ns")
    return settle


def measure_all(bench):
    cells = blocks.Cells(bench.netlist)
    DC_START["source_stepping"] = False
    _, text = bench.run("bias_op", blocks.bias_op_deck(bench, cells))
    BIAS.clear()
    BIAS.update(blocks.bias_point(text))
    result = {"corner": bench.corner, "vdd": bench.vdd}
    result["bias_settle_s"] = measure_bias(bench, cells)
    result["ring"] = measure_ring(bench, cells)
    result["tdc_sign"] = measure_sign(bench, cells, result["ring"])
    result["ico"] = measure_ico(bench, cells)
    result["div"] = {"ratios": {"0": 8, "1": 12, "2": 16}, "count_divide": 2}
    for key, value in result["ico"].items():
        if isinstance(value, float) and not math.isfinite(value):
            raise fit.FitError(f"ICO fit gave {key} = {value}")
    return result
