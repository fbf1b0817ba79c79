# Bias

The bias is a beta-multiplier of nmos_lvt and pmos_lvt devices. The unit diode (2 fins) and the 8-fin device with its 3.5 kohm source resistor (times rscale) set about 20 uA in each core branch. The core gate lines leave the block as pbias and nbias, and two mirrored branches make the ICO and TDC gate lines.

| Port | Use | Content at tt |
|---|---|---|
| en | enable, full rail | low pulls pbias to vdd and nbias to vss |
| pbias | pmos_lvt gate line | one fin carries about 10 uA |
| nbias | nmos_lvt gate line | one fin carries about 10 uA |
| pico | pmos_slvt gate line of the ICO and DAC | 32-fin diode at 285 uA, low-passed |
| ptdc | pmos_rvt gate line of the TDC | two stacked 2-fin devices carry 10 uA into vdd/2 |

## Start-up

While en is high and nbias is still low, a skewed NOR (weak rvt pull-up, strong slvt pull-down) drives an nmos_lvt device that pulls pbias down, so current flows into the unit diode and the loop leaves the zero-current state. Once nbias rises the NOR output falls and the start-up device turns off.

## pico filter

The pico branch runs near the ICO current. A stacked nmos_lvt mirror (two devices of 50 fins) feeds a stacked pmos_slvt diode (two devices of 64 fins), so the ICO and DAC sources, which are stacked pairs as well, mirror it at the same density with a ratio near one. The diode gate reaches pico through 500 kohm, and pico carries 2 pF to vdd (both scaled by the corner). An RC delay from en (200 kohm and 200 fF, 40 ns) keeps a 16-fin nmos_slvt bypass on for about 30 ns at tt, so the 2 pF charges through the bypass rather than the resistor. When the bypass opens, pico has already settled, and the switch charge is small against 2 pF.

Because the filter's time constant is 1 us, pico keeps any charge it receives at the start of a transient. Every uic start moves pico by about +0.45 mV at tt, which lowers the ICO current by about 0.3 %. A testbench that starts one deck from the state of another therefore carries that step twice, as described under the whole-deck offset in the oscillator notes.

## Measured figures

Figures from the biasstart bench, schematic. vdd and en ramp together from zero in 20 ns, and the outputs drive the loads of the loop (the stacked pico sources of ICO and DAC, 110 fins in each half, into 0.35 V, sixteen ptdc unit stacks into vdd/2, the prop tail and unit devices). Settling is counted from en crossing vdd/2 until both the pico and ptdc load currents stay within 2 % of their final values.

| Corner | bias_ok | bias_settle_ns | pico load (uA) | ptdc unit (uA) | CPU (s) |
|---|---|---|---|---|---|
| tt (0.70 V, 25 C) | 1 | 20.5 | 501 | 9.96 | 13 |
| ss (0.665 V, 125 C, passives +20 %) | 1 | 29.9 | 377 | 7.18 | 14 |
| ff (0.735 V, -40 C, passives -20 %) | 1 | 15.3 | 625 | 12.99 | 15 |

Each run is one `signoff sim` of the biasstart bench at one corner, about 20 s of wall time. The two crossings were last run before the pico branch was stacked: bias_settle_ns was then 30.6 at ss, 0.665 V, -40 C and 15.0 at ff, 0.665 V, 125 C, and 25.6 and 11.0 with en raised after the supply. They have not been rerun.

On this tree's threshold-step bias the deck prints its own CPU time as bench_cpu_minutes (oscillator notes, Run time of the osc bench). One `signoff sim signoff/lanclk.toml biasstart --corner CORNER -j 1` run on commit c9fb7ab (schematic, on a loaded machine), which runs the corner and the corner at -40 C, gave bias_ok 1 and bias_settle_ns 17.6 and 21.6 at tt, 16.6 and 28.6 at ss, and 15.9 and 15.9 at ff, in 0.34 to 0.56 CPU minutes a run. The biasspread bench now prints bench_cpu_minutes as well, ngspice's and its own script's CPU time together: 0.26, 0.18 and 0.25 minutes at tt, ss and ff on the same commit, with pico sigmas of 1.21, 1.28 and 1.48 % and ptdc sigmas of 1.51, 1.49 and 1.86 %.

The ptdc unit current moves from 7.2 to 13 uA over the three corners, which the TDC trim must cover. The bias draws about 0.35 mA at tt including the pico branch (0.25 mW).

## Supply sensitivity

The core current rises by 2.8 % for a 10 mV supply step at tt (DC operating points of bias, ICO, DAC and prop with vctl held at 0.367 V, schematic). The core has no headroom for a cascode at 0.7 V: the pbias diode follows vdd, so the Vds of the 8-fin nmos and of the pmos mirror device on the nbias side both move with the supply. This term reaches the ICO through pico and sets about two thirds of the oscillator's supply pushing.

Stacking the four core devices at three times their fin count cut the core's supply step to 1.2 % per 10 mV, but it lowered nbias from 0.417 to 0.375 V, closer to weak inversion. The core current then rose by 54 % from -40 to 125 C against 16 % before, and the oscillator at held codes ran 11 % slow at -40 C and 6.8 % fast at 125 C (osc bench, tt, schematic). That version was not kept. Stacking at twice the fin count changed the supply step by less than 0.3 %.

## Design failures

**Slow bypass.** A 2-fin nmos_lvt bypass left pico 0.2 V away from the diode after 150 ns at tt, because pico starts at vdd and the switch sees only about 0.35 V of gate drive near the pico level. The bypass is now a 16-fin nmos_slvt device, and pico settles within the bypass time (bias_settle_ns 20 at tt).

## Redesign not kept

A redesigned bias (circuits/bias.sp of commit 1adae45) met the mismatch and supply budgets but is not in this tree, because it broke the reference spur. Its core takes its current from the threshold step between an rvt diode of 8 x 512 fins and slvt devices of 16 times its width over 4 kohm (about 210 mV across the resistor), a five-device amplifier holds the drains of its 8 x 512-fin slvt mirror equal, pico and ptdc are mirrored through eight-device stacks at the core's density, pbias and nbias come from their own 4-fin diodes, and the pico filter is 8 Mohm with 2 pF.

| Figure (schematic) | tt | ss | ff | Run |
|---|---|---|---|---|
| pico sigma over 20 seeds, % (first cut) | 1.15 (11.4) | 1.24 (5.6) | 1.41 (19.7) | biasspread bench, commit 2d468a0 |
| ptdc sigma over 20 seeds, % (first cut) | 1.51 (10.8) | 1.49 (6.6) | 1.86 (18.2) | biasspread bench, commit 2d468a0 |
| supply pushing, MHz/mV (first cut) | 2.53 (10.69) | 5.57 | 1.74 | osc bench, commit 29ed0f6 |
| pushing_core, % per 10 mV (first cut at tt) | 0.066 (2.53) | 0.041 | 0.074 | osc bench, commit 29ed0f6 |
| ICO spread at fixed codes, % | -1.99 / +1.83 | -1.22 / +0.60 | -3.63 / +2.97 | duty bench, commit 8692c78 |
| jitter, ps | 2.69 | 2.52 | 3.83 | noise bench, commit 1168f49 |
| ref_spur, dBc (limit -32) | -29.26 | -31.26 | -33.61 | spur bench, commit 22fd129 with the pico mirror at 2490 fins |

The spur bench on the first cut gave -36.0, -34.65 and -34.2 dBc. With the redesign the gain trim needed kp 25 instead of 15 at tt and ran out of range at ss (kp 31, alpha 0.067 against 0.097), and the DN-first skew's ripple tripled. The spur bench starts each run from its operating point under uic, and at the first time point nbias fell from 0.432 to 0.14 V and recovered over about 2 ns (trim run at ss, schematic), because the new nbias line carries almost no capacitance of its own and its stacked internal nodes do not keep their initial values. Holding nbias with an ideal source at its own operating-point value, or with 10 pF, restored the forced step of the first cut (vctl +11.1 mV in 2 ns against +5.4 mV free and +10.2 mV with the first cut); 0.2, 0.5 and 1 pF gave +5.8, +8.0 and +9.4 mV. Holding pbias or pico changed nothing. The same start-up transient is the likely cause of two more failures on the redesign: the glitch sweep's phase coverage at tt (11.48 steps against 0.25, with a 30 kohm resistor on ptdc that was then removed) and the offset bench at ss, whose decoded mean did not cross zero. A decoupled nbias and core line, and benches that let the bias settle before they measure, are the open fix. The redesign also leaves supply pushing at 5.57 MHz/mV at ss from the ICO and DAC sources' own drain term, with only 0.285 V between vdd and vctl at irange 7. Three attempts on the bias side did not bring it under 5 MHz/mV without other harm (a pico replica with its drain held, 2.09 to 0.76 % per 10 mV but 9 to 26 % more ICO current at ss; a supply-following pmos into picod, 4.37 MHz/mV but no operating point at ff). Widening the ICO's source switches gave 5.25 MHz/mV at ss at twice their fins, and 4.31 at three times, where the osc deck at ff then found no operating point (osc bench on commit 8f1be5f with ico.sp edited, schematic).
