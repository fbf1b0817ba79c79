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

The pico branch runs near the ICO current (a 25-fin nmos_lvt mirror into a 32-fin pmos_slvt diode), so the ICO base sources mirror it with a ratio near one. The diode gate reaches pico through 500 kohm, and pico carries 2 pF to vdd (both scaled by the corner). An RC delay from en (200 kohm and 200 fF, 40 ns) keeps a 16-fin nmos_slvt bypass on for about 30 ns at tt, so the 2 pF charges through the bypass rather than the resistor. When the bypass opens, pico has already settled, and the switch charge is small against 2 pF.

## Measured figures

Figures from the biasstart bench, schematic. vdd and en ramp together from zero in 20 ns, and the outputs drive the loads of the loop (55 pico fins into 0.35 V, sixteen ptdc unit stacks into vdd/2, the prop tail and unit devices). Settling is counted from en crossing vdd/2 until both the pico and ptdc load currents stay within 2 % of their final values.

| Corner | bias_ok | bias_settle_ns | pico load (uA) | ptdc unit (uA) |
|---|---|---|---|---|
| tt (0.70 V, 25 C) | 1 | 20.2 | 490 | 9.96 |
| ss (0.665 V, 125 C, passives +20 %) | 1 | 29.8 | 362 | 7.18 |
| ff (0.735 V, -40 C, passives -20 %) | 1 | 14.7 | 630 | 13.0 |
| ss, 0.665 V, -40 C, passives +20 % | 1 | 30.6 | 329 | 6.84 |
| ff, 0.665 V, 125 C, passives -20 % | 1 | 15.0 | 582 | 11.5 |

The bias also starts when en rises after the supply. With en ramped from 40 to 60 ns in the same deck, bias_settle_ns is 11.0 at ff, 0.665 V, 125 C and 25.6 at ss, 0.665 V, -40 C (schematic).

The ptdc unit current moves from 6.8 to 13 uA over these corners, which the TDC trim must cover. The bias draws about 0.35 mA at tt including the pico branch (0.25 mW).

## Design failures

**Slow bypass.** A 2-fin nmos_lvt bypass left pico 0.2 V away from the diode after 150 ns at tt, because pico starts at vdd and the switch sees only about 0.35 V of gate drive near the pico level. The bypass is now a 16-fin nmos_slvt device, and pico settles within the bypass time (bias_settle_ns 20 at tt).
