#!/usr/bin/env python3
"""Bias spread bench"""

import os
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bias_measure as bm  # noqa: E402
import duty_measure as dm  # noqa: E402
from benchlib import Bench, StallError  # noqa: E402

CELLS = ("bias",)
SEEDS = (301, 302, 303, 304, 305, 306, 307, 308, 309, 310,
         311, 312, 313, 314, 315, 316, 317, 318, 319, 320)
VCTL = 0.37                        # ICO control node near 5.0 GHz
PROP_TAIL = 0.55                   # drain of the proportional buffer's tail
PROP_UNIT = 0.35                   # drain of the proportional unit fin
TDC_UNITS = 16
STEP = 0.01
TEMPERATURES = (-40, 25, 125)
PROBES = ("n.xbias.ncore_p1", "n.xbias.ncore_n1", "n.xbias.nico_n", "n.xbias.ntdc_p", "nbase_1")
SOURCES = ["i(vbase)", "i(vrest)"] + [f"i(vtdc{k})" for k in range(TDC_UNITS)] + ["i(vtail)", "i(vunit)"]
FILTER = ["v(pico)", "v(xbias.picod)"]
SPREAD = "delvtrand={mismatch*agauss(0,0.01/sqrt(%d),1)}"

bench = Bench("biasspread")
VDD = bench.vdd


def deck(title, seed=None, step=0.0, follow=True, temp=None, shunt=False):
    """DC operating point of the bias with its loads.

    step raises every supply; with follow the drains of the ICO, DAC and TDC loads
    move with it, so that only the bias lines change the load currents.
    """
    supply = VDD + step
    drains = step if follow else 0.0
    lines = [f"* {title}", bench.seeded_includes(CELLS, seed)]
    if temp is not None:
        lines.append(f".temp {temp}")
    if shunt:
        # shunt every node to ground
        # Some seeds leave the operating point with no solution, and 10 Gohm lets them converge. The
        # supply and temperature runs go without it, because its current at pico flows through the pico
        # filter resistor; the seeds are compared with a mismatch-free run that carries it as well.
        lines.append(".options rshunt=1e10")
    lines += [
        "* supply and enable",
        f"vsup avdd 0 {supply:.6f}",
        f"ven en 0 {supply:.6f}",
        "xbias en pbias nbias pico ptdc avdd 0 bias",

        "* load pico with the ICO base mirror and the other ICO and DAC sources",
        "Nbase_1 base_st pico avdd avdd pmos_slvt nfin=20 " + SPREAD % 20,
        "Nbase_2 base pico base_st avdd pmos_slvt nfin=20 " + SPREAD % 20,
        "Nrest_1 rest_st pico avdd avdd pmos_slvt nfin=90 " + SPREAD % 90,
        "Nrest_2 rest pico rest_st avdd pmos_slvt nfin=90 " + SPREAD % 90,
        f"vbase base 0 {VCTL + drains:.6f}",
        f"vrest rest 0 {VCTL + drains:.6f}",
        "Cw_base_st base_st 0 {0.15f*wire}",
        "Cw_rest_st rest_st 0 {0.15f*wire}",

        "* load ptdc with the TDC unit stacks"]
    for k in range(TDC_UNITS):
        lines += [f"Ntdc{k}_1 tdc{k}_st ptdc avdd avdd pmos_rvt nfin=2 " + SPREAD % 2,
                  f"Ntdc{k}_2 tdc{k} ptdc tdc{k}_st avdd pmos_rvt nfin=2 " + SPREAD % 2,
                  f"vtdc{k} tdc{k} 0 {(VDD + step) / 2 + drains / 2:.6f}",
                  f"Cw_tdc{k}_st tdc{k}_st 0 {{0.15f*wire}}"]
    lines += [
        "* load pbias and nbias like the proportional path",
        "Nprop_tail tail pbias avdd avdd pmos_lvt nfin=4 " + SPREAD % 4,
        f"vtail tail 0 {PROP_TAIL + drains:.6f}",
        "Nprop_unit unit nbias 0 0 nmos_lvt nfin=1 " + SPREAD % 1,
        f"vunit unit 0 {PROP_UNIT:.6f}",

        "* add wire between blocks"]
    for net in ("pico", "ptdc", "pbias", "nbias", "en"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire}}")
    lines += [".control", "set num_threads=1", "op", "print " + " ".join(SOURCES + FILTER)]
    lines += [f"print @{probe}[delvtrand]" for probe in PROBES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(name, **options):
    """Load currents in uA of one operating point, and the drawn offsets."""
    try:
        _, text = bench.run(name, deck(name, **options))
    except StallError:
        raise SystemExit(f"biasspread: {name}: the operating point did not converge")
    try:
        values = bm.read_values(text, SOURCES)
        pico, picod = bm.read_values(text, FILTER)
        draws = dm.read_draws(text, PROBES)
    except bm.MeasureError as error:
        raise SystemExit(f"biasspread: {name}: {error}")

    # take each load current as it flows into its drain source
    # ngspice counts a source's current positive from its + node through the source, so the
    # pmos loads give positive values and the nmos unit, which draws from its source, negative ones.
    currents = dict(zip(SOURCES, values))
    result = {
        "pico": 1e6 * (currents["i(vbase)"] + currents["i(vrest)"]),
        "base": 1e6 * currents["i(vbase)"],
        "ptdc": 1e6 * sum(currents[f"i(vtdc{k})"] for k in range(TDC_UNITS)) / TDC_UNITS,
        "tail": 1e6 * currents["i(vtail)"],
        "unit": -1e6 * currents["i(vunit)"],
        "draws": draws,
        "filter_mv": 1e3 * (pico - picod),
    }
    for key in ("pico", "base", "ptdc", "tail", "unit"):
        if result[key] <= 0:
            raise SystemExit(f"biasspread: {name}: the {key} load carries {result[key]:.3f} uA")
    return result


def main():
    started = time.time()
    nominal = measure("nominal")
    if any(nominal["draws"]):
        raise SystemExit("biasspread: the nominal run drew threshold offsets, so mismatch is not off")
    bench.log(f"nominal: pico {nominal['pico']:.2f} uA, ptdc unit {nominal['ptdc']:.3f} uA, "
              f"nbias fin {nominal['unit']:.2f} uA, pbias tail {nominal['tail']:.2f} uA")

    # step the supply with the load drains following, then held
    follow = measure("supply_follow", step=STEP)
    held = measure("supply_held", step=STEP, follow=False)

    # take the temperature span at the corner's supply
    hot_cold = {temp: measure(f"temp_{temp}", temp=temp) for temp in TEMPERATURES}

    # draw every seed, then repeat the first
    shunted = measure("nominal_shunted", shunt=True)
    seeded = {}
    for seed in SEEDS:
        seeded[seed] = measure(f"seed{seed}", seed=seed, shunt=True)
        bench.log(f"seed {seed}: pico {seeded[seed]['pico']:.2f} uA, ptdc unit {seeded[seed]['ptdc']:.3f} uA")
    repeat = measure(f"seed{SEEDS[0]}_again", seed=SEEDS[0], shunt=True)
    try:
        runs = {seed: [result["draws"]] for seed, result in seeded.items()}
        runs[SEEDS[0]].append(repeat["draws"])
        checked = dm.check_draws(runs)
        if repeat["pico"] != seeded[SEEDS[0]]["pico"] or repeat["ptdc"] != seeded[SEEDS[0]]["ptdc"]:
            raise bm.MeasureError(f"seed {SEEDS[0]} gave other currents when run again")
        pico = bm.spread({seed: result["pico"] for seed, result in seeded.items()}, shunted["pico"])
        ptdc = bm.spread({seed: result["ptdc"] for seed, result in seeded.items()}, shunted["ptdc"])
        base = bm.spread({seed: result["base"] for seed, result in seeded.items()}, shunted["base"])
        figures = {
            "pico_supply_pct_per_10mv": bm.supply_pct(nominal["pico"], follow["pico"], STEP),
            "ptdc_supply_pct_per_10mv": bm.supply_pct(nominal["ptdc"], follow["ptdc"], STEP),
            "nbias_supply_pct_per_10mv": bm.supply_pct(nominal["unit"], follow["unit"], STEP),
            "pico_supply_held_pct_per_10mv": bm.supply_pct(nominal["pico"], held["pico"], STEP),
            "ptdc_supply_held_pct_per_10mv": bm.supply_pct(nominal["ptdc"], held["ptdc"], STEP),
        }
    except bm.MeasureError as error:
        raise SystemExit(f"biasspread: {error}")

    for name, found in (("pico", pico), ("ptdc", ptdc)):
        print(f"bias_{name}_sigma_pct = {found['sigma_pct']:.3f}")
        print(f"bias_{name}_min_ua = {found['min']:.3f}")
        print(f"bias_{name}_max_ua = {found['max']:.3f}")
        print(f"bias_{name}_min_pct = {found['min_pct']:.3f}")
        print(f"bias_{name}_max_pct = {found['max_pct']:.3f}")
        print(f"bias_{name}_min_seed = {found['min_seed']}")
        print(f"bias_{name}_max_seed = {found['max_seed']}")
        print(f"bias_{name}_nominal_ua = {nominal[name]:.3f}")
        print(f"bias_{name}_shunted_ua = {shunted[name]:.3f}")
    print(f"bias_base_sigma_pct = {base['sigma_pct']:.3f}")
    print(f"bias_seed_check = {1 if checked else 0}")
    print(f"seeds = {len(seeded)}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"nbias_unit_ua = {nominal['unit']:.3f}")
    print(f"pbias_tail_ua = {nominal['tail']:.3f}")
    for temp, result in hot_cold.items():
        label = f"m{-temp}" if temp < 0 else f"{temp}"
        print(f"pico_ua_{label}c = {result['pico']:.3f}")
        print(f"ptdc_ua_{label}c = {result['ptdc']:.3f}")
    print(f"pico_temp_ratio = {hot_cold[125]['pico'] / hot_cold[-40]['pico']:.4f}")
    print(f"pico_filter_offset_mv = {nominal['filter_mv']:.3f}")
    print(f"pico_filter_offset_max_mv = {max(abs(result['filter_mv']) for result in hot_cold.values()):.3f}")
    print(f"ptdc_temp_ratio = {hot_cold[125]['ptdc'] / hot_cold[-40]['ptdc']:.4f}")

    # count the script's own CPU beside ngspice's
    times = os.times()
    cpu = (times.user + times.system + times.children_user + times.children_system) / 60
    print(f"bench_cpu_minutes = {cpu:.3f}")
    bench.log(f"done in {time.time() - started:.0f} s, {cpu:.3f} CPU minutes, {bench.cpu / 60:.3f} of them in ngspice")


if __name__ == "__main__":
    main()
