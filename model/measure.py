"""Block measurements at one corner"""

import math

import blocks
import fit
from loop_equations import F_REF

PROBE_KP = 16
DAC_PROBE = 128
TARGETS = {8: 8 * F_REF, 12: 12 * F_REF, 16: 16 * F_REF}
DIV_SEL = {8: 0, 12: 1, 16: 2}
TRAINING = [(4, 8, 512), (4, 8, 0), (4, 8, 1023), (4, 0, 512), (4, 4, 512), (4, 12, 512), (4, 15, 512),
            (1, 8, 512), (7, 8, 512), (2, 12, 512)]
RING_SCHEDULE = [(0, 0), (0, 16), (0, 31), (0, 8), (1, 16), (2, 16), (3, 16), (2, 4)]
SIGN_INTERVALS = [1.5, -0.9, 1.2, 0.9, 0.7, 0.5, 0.3, 0.1, -0.3]
BIAS = {}


def oscillator(bench, cells, name, irange, band, code, **extra):
    path, _ = bench.run(name, blocks.oscillator_deck(bench, cells, BIAS, irange, band, code, **extra))
    f, vctl = blocks.oscillator_frequency(path)
    bench.log(f"{name}: irange {irange}, band {band}, DAC {code}: {f / 1e9:.4f} GHz, vctl {vctl:.3f} V")
    return f


def measure_ico(bench, cells):
    """Training points, then the codes of each N and 128 codes above them, then the prop probe."""
    points = []
    for irange, band, code in TRAINING:
        f = oscillator(bench, cells, f"ico_r{irange}_b{band}_d{code}", irange, band, code)
        points.append({"irange": irange, "band": band, "code": code, "f": f})
    first = fit.fit_ico(points)

    # check the first fit at the codes of each N, then train on them too
    held = []
    operating = {}
    for n, target in TARGETS.items():
        irange, band, code = fit.codes_for(first, target)
        operating[n] = (irange, band, code)
        step_code = min(code + DAC_PROBE, 1023)
        f_rest = oscillator(bench, cells, f"ico_n{n}", irange, band, code, div_sel=DIV_SEL[n])
        f_step = oscillator(bench, cells, f"dac_n{n}", irange, band, step_code, div_sel=DIV_SEL[n])
        held += [{"irange": irange, "band": band, "code": code, "f": f_rest},
                 {"irange": irange, "band": band, "code": step_code, "f": f_step}]
    params = fit.fit_ico(points + held, start=first)
    params["held_out_pct"] = fit.held_out_error(first, held)
    params["first_rms_error_pct"] = first["rms_error_pct"]
    params["operating"] = {str(n): list(codes) for n, codes in operating.items()}
    for n in TARGETS:
        rest, step = held[2 * list(TARGETS).index(n):][:2]
        params[f"dac_step_n{n}_hz"] = (step["f"] - rest["f"]) / (step["code"] - rest["code"])
        params[f"f_n{n}_hz"] = rest["f"]

    # probe the proportional path at the 5.0 GHz codes
    irange, band, code = operating[16]
    f_rest = held[-2]["f"]
    # halve kp when DN held at full strength stops the ICO at the lowest irange
    for kp in (PROBE_KP, PROBE_KP // 2, PROBE_KP // 4):
        f_up = oscillator(bench, cells, f"prop_up_kp{kp}", irange, band, code, kp=kp, up=1)
        try:
            f_down = oscillator(bench, cells, f"prop_dn_kp{kp}", irange, band, code, kp=kp, dn=1)
            break
        except blocks.MeasureError as error:
            bench.log(f"prop probe at kp {kp}: {error}")
    else:
        raise fit.FitError("DN stops the ICO at every probe kp")
    if not f_down < f_rest < f_up:
        raise fit.FitError("UP and DN do not move the ICO frequency in opposite directions")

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
        start += blocks.RING_SLOW_WINDOW if range_code == 0 and trim < 16 else blocks.RING_WINDOW
    path, _ = bench.run("tdc_ring", blocks.ring_deck(bench, cells, BIAS, schedule))
    steps = blocks.ring_steps(path, schedule)
    for (range_code, trim), step in sorted(steps.items()):
        bench.log(f"tdc ring: range {range_code}, trim {trim}: {step * 1e12:.2f} ps")
    held = {key: steps.pop(key) for key in [(0, 8), (2, 4)] if key in steps}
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
    deck, stops = blocks.sign_deck(bench, cells, BIAS, range_code, trim, intervals)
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
