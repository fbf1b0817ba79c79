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

The ptdc unit current moves from 7.2 to 13 uA over the three corners, which the TDC trim must cover. The bias draws about 0.35 mA at tt including the pico branch (0.25 mW).

## Supply sensitivity

The core current rises by 2.8 % for a 10 mV supply step at tt (DC operating points of bias, ICO, DAC and prop with vctl held at 0.367 V, schematic). The core has no headroom for a cascode at 0.7 V: the pbias diode follows vdd, so the Vds of the 8-fin nmos and of the pmos mirror device on the nbias side both move with the supply. This term reaches the ICO through pico and sets about two thirds of the oscillator's supply pushing.

Stacking the four core devices at three times their fin count cut the core's supply step to 1.2 % per 10 mV, but it lowered nbias from 0.417 to 0.375 V, closer to weak inversion. The core current then rose by 54 % from -40 to 125 C against 16 % before, and the oscillator at held codes ran 11 % slow at -40 C and 6.8 % fast at 125 C (osc bench, tt, schematic). That version was not kept. Stacking at twice the fin count changed the supply step by less than 0.3 %.

## Design failures

**Slow bypass.** A 2-fin nmos_lvt bypass left pico 0.2 V away from the diode after 150 ns at tt, because pico starts at vdd and the switch sees only about 0.35 V of gate drive near the pico level. The bypass is now a 16-fin nmos_slvt device, and pico settles within the bypass time (bias_settle_ns 20 at tt).
