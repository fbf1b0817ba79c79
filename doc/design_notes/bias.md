# Bias

The bias is a threshold-step beta-multiplier. Its current is set by the difference between an nmos_rvt diode (Ncore_n1) and an nmos_slvt device of 16 times its width (Ncore_n2) whose source sits on a 4 kohm resistor (times rscale). The rvt diode lies about 130 mV above the slvt device, and the width ratio adds a share that grows with temperature, so about 210 mV lies across the resistor at tt and the current rises by about 15 % from -40 to 125 C. A five-device amplifier holds the drain of the degenerated branch (sense) at the diode's own drain (ngate), so both pmos mirror devices see the same drain voltage and the core current does not follow the supply. Every output line is mirrored from the core, and every device that sets a ratio is a long stack of many fins.

| Port | Use | Content at tt |
|---|---|---|
| en | enable, full rail | low pulls pbias to vdd and nbias to vss and stops the core |
| pbias | pmos_lvt gate line | one unstacked fin carries about 9 uA into 0.55 V |
| nbias | nmos_lvt gate line | one unstacked fin carries about 11.5 uA |
| pico | pmos_slvt gate line of the ICO and DAC, low-passed | the stacked ICO and DAC sources mirror the 64-fin stacked diode near one |
| ptdc | pmos_rvt gate line of the TDC, low-passed | a unit stack (two stacked 2-fin devices) carries about 10 uA into vdd/2 |

## Core

The two core branches carry 53 uA each at tt (48 uA at ss, 61 uA at ff). The diode Ncore_n1 is a stack of eight 512-fin devices, so it runs at about 0.1 uA a fin in weak inversion and keeps ngate between 0.29 and 0.35 V. Ncore_n2 is a stack of two 2048-fin devices, which gives the same width over length as an eight-device stack of 8192 fins with a quarter of the gate load on ngate. The pmos mirror (Ncore_p1, Ncore_p2) is a pair of eight-device pmos_slvt stacks of 512 fins. At this low density pgate sits between 0.43 and 0.59 V, which leaves the amplifier's output device in saturation at 0.665 V.

The amplifier has an nmos_lvt input pair of 16 fins, a pmos_slvt load mirror of 4 fins and a single rvt tail fin on ngate, so it runs on about 1 uA of the core's own current. Its output drives pgate. The loop through pgate and sense is compensated by 500 fF from pgate to sense (Miller) and 200 fF from pgate to vdd. A 2 uA pulse of 1 ns into pgate settles without a sign change at every corner and at both crossings, with a tail of about 60 ns at 125 C that stays below 0.3 mV on picod (DC operating point and transient of the bias with the biasspread loads, schematic).

## Start-up and power down

While en is high, a skewed NAND of ngate and sense (1-fin rvt pull-ups behind two enable devices in series, 4-fin slvt pull-downs) drives a 1-fin nmos_lvt device that pulls pgate down. It keeps pulling until both nodes are above about 0.2 V, so the core leaves the zero-current state and the amplifier takes over once its tail conducts. In operation the NAND output stays below 0.05 V at every corner between -40 and 125 C at 0.665 and 0.735 V, where the kick device draws no more than tens of nA. While en is low, pgate and pbias are pulled to vdd and ngate and nbias to vss.

## Output lines

| Line | Branch | Reference | Current at tt |
|---|---|---|---|
| pico | eight-device stack of 2830 rvt fins on ngate, same density as Ncore_n1 | 2 x 64-fin pmos_slvt stacked diode, as before | 294 uA |
| ptdc | eight-device stack of 780 rvt fins on ngate | 4 x 32-fin pmos_rvt stack, the width over length of eight TDC unit stacks | 80 uA |
| nbias | four-device stack of 226 slvt fins on pgate | 4-fin unstacked nmos_lvt diode | 47 uA |
| pbias | four-device stack of 258 rvt fins on ngate | 4-fin unstacked pmos_lvt diode | 54 uA |

The bias block draws about 0.59 mA at tt without its loads (0.41 mW), against 0.36 mA for the first cut. Its area estimate is 2031 um2 (`python3 scripts/analog_area.py circuits/bias.sp`), of which 139 um2 is devices, 1550 um2 the 3.1 pF of capacitors and 341 um2 the resistors.

## Filters

The pico diode reaches pico through 8 Mohm, and pico carries 2 pF to vdd (both scaled by the corner). The thermal noise of the resistor reaches the ICO above the filter pole as 4kT/(R (2 pi f C)^2), so the noise the loop does not suppress falls with R C^2. The first cut had 500 kohm and 2 pF. The resistor was raised to 8 Mohm with the same capacitor, which gives 16 times R C^2 for 320 um2 of resistor and no added capacitor. The filter pole is at 10 kHz at tt.

An RC delay from en (500 kohm and 200 fF, 100 ns) keeps a transmission gate of 16-fin slvt devices across the resistor closed until 69 ns after en crosses half supply at tt (43 ns at ff, 103 ns at ss), so the 2 pF charges with the diode. The pmos half passes the high pico levels at the start, where the nmos half alone has too little gate drive. Gate leakage of the pico loads flows through the resistor and sets pico above picod by 0.4 to 2.7 mV (largest at ss and 125 C), which lowers the pico current by up to 1.5 %. Because the filter's time constant is 16 us at tt, pico keeps any charge it receives at the start of a transient even longer than before.

The ptdc diode reaches ptdc through 30 kohm, with 200 fF on ptdc. The resistor separates the large diode from the capacitor, so ptdc settles in about 30 ns with 200 fF and in about 300 ns with 2 pF.

## Measured figures

Every figure below comes from circuits/bias.sp of commit e9292b5, whose circuit the later commits leave unchanged (commit c84d303 adds comments only). The spread, supply and temperature figures come from the biasspread bench (`signoff sim signoff/lanclk.toml biasspread --corner CORNER -j 1`, commit 2d468a0, schematic). It solves DC operating points of the bias with its real loads: the ICO base mirror (a 20-fin stacked pmos_slvt pair) and the other ICO and DAC sources (a 90-fin stacked pair) into 0.37 V, sixteen TDC unit stacks into vdd/2, and the proportional path's 4-fin pmos_lvt tail on pbias and 1-fin nmos_lvt unit on nbias. Every device carries its threshold offset, and the seeds are 301 to 320. The sigma is the sample standard deviation over the seeds in percent of the mismatch-free current, and the ptdc current is the mean over the sixteen unit stacks.

| Figure | tt | ss | ff |
|---|---|---|---|
| bias_pico_sigma_pct | 1.149 | 1.239 | 1.410 |
| bias_ptdc_sigma_pct | 1.513 | 1.494 | 1.860 |
| pico extremes (% of mismatch-free) | -1.66, +2.43 | -2.20, +2.49 | -2.08, +2.97 |
| ptdc extremes (% of mismatch-free) | -4.15, +2.40 | -3.85, +2.47 | -5.05, +2.89 |
| bias_base_sigma_pct (ICO base mirror alone) | 1.449 | 1.476 | 1.771 |
| pico current (uA) | 494.0 | 432.5 | 579.8 |
| ptdc unit current (uA) | 9.958 | 8.559 | 11.716 |
| nbias unit fin, pbias 4-fin tail (uA) | 11.52, 35.72 | 10.28, 23.70 | 13.48, 48.67 |
| pico_supply_pct_per_10mv | 0.071 | 0.080 | 0.077 |
| ptdc_supply_pct_per_10mv | 0.127 | 0.504 | 0.091 |
| nbias_supply_pct_per_10mv | 0.099 | 0.127 | 0.119 |
| pico_supply_held_pct_per_10mv | 0.435 | 0.809 | 0.370 |
| pico current at -40, 25, 125 C (uA) | 457.8, 494.0, 529.9 | 376.7, 404.7, 432.5 | 579.8, 626.9, 673.6 |
| pico_temp_ratio (125 C over -40 C) | 1.157 | 1.148 | 1.162 |
| ptdc_temp_ratio | 1.130 | 1.116 | 1.134 |
| pico_filter_offset_mv, largest over -40 to 125 C | 1.09, 2.17 | 2.69, 2.69 | 0.41, 1.68 |
| bias_seed_check | 1 | 1 | 1 |
| CPU time (s) | 11 | 9 | 11 |

The rows bias_spread_pico and bias_spread_ptdc hold both sigmas at 3 % at every corner. The supply figures step every supply by 10 mV with the load drains following, so they show the bias alone. pico_supply_held_pct_per_10mv holds the ICO and DAC load drains at 0.37 V and adds their own drain term.

The start-up figures come from the biasstart bench (`signoff sim signoff/lanclk.toml biasstart --corner CORNER -j 1`, commit 2d468a0, schematic). vdd and en ramp together from zero in 20 ns, and settling is counted from en crossing vdd/2 until both the pico and ptdc load currents stay within 2 % of their values at 1 us.

| Corner | bias_ok | bias_settle_ns | wire 2 | pico load (uA) | ptdc unit (uA) | CPU (s) |
|---|---|---|---|---|---|---|
| tt (0.70 V, 25 C) | 1 | 42.3 | 42.5 | 501.4 | 9.96 | 19 |
| ss (0.665 V, 125 C) | 1 | 43.7 | 43.8 | 450.4 | 8.56 | 16 |
| ff (0.735 V, -40 C) | 1 | 32.3 | 32.6 | 585.2 | 11.72 | 18 |
| ss, 0.665 V, -40 C | 1 | 63.5 | | 382.5 | 7.67 | |
| ff, 0.665 V, 125 C | 1 | 48.2 | | 672.7 | 12.85 | |

The wire 2 column ran with `--at wire=2`, the crossings with `--at temp=-40` at ss and `--at vdd=0.665 --at temp=125` at ff. The biasstart deck starts its transient under uic, because every source is zero at t = 0. With the first cut, the operating point at that instant failed at ss and -40 C. At 1 us pico has not yet taken up the leakage offset across its resistor, so the pico load current at ss lies 2.7 % above its DC value (438.6 uA).

The planted fault tdc_bias_cap (Ctdc entered as 2p) gave bias_settle_ns of 340.8 at tt, 455.5 at ss and 230.0 at ff on a copy of commit be44160 with the patch applied (biasstart bench, schematic), so bias_settle catches it at every corner.

## Supply budget

The budget of 5 MHz/mV of supply pushing at 5.0 GHz is split between the core and the ICO and DAC sources' own drain term. The core's nbias copy moves by 0.10 to 0.13 % per 10 mV and pico by 0.07 to 0.08 %, against 2.7 to 3.3 % for the first cut. ptdc moves by 0.50 % per 10 mV at ss, where its sink keeps only 0.145 V across its eight-device stack at 125 C, and by 0.13 % or less at tt and ff. The ICO and DAC sources themselves move by 0.79 % per 10 mV at the tt 5.0 GHz point and by 2.31 % at the ss point (DC operating points of bias, ICO, DAC and idle prop with vctl held at the osc bench's 5.0 GHz level and pico held at a fixed Vsg, schematic). At ss the sources sit at irange 7 with vctl at 0.38 V, so the stacked pair and its switch have 0.285 V between vdd and vctl.

| Figure (`signoff sim signoff/lanclk.toml osc --corner CORNER -j 1`, schematic) | tt | ss | ff |
|---|---|---|---|
| pushing_mhz_per_mv | 2.59 | 5.49 | 1.74 |
| first cut | 11.8 | 10.7 | 10.3 |

The total meets the budget of 5 MHz/mV at tt and ff and misses it at ss by 0.49 MHz/mV. The bias's own share at ss is about 0.2 MHz/mV, so the rest comes from the ICO and DAC sources' drain term, which the bias does not set.

## Mismatch budget

Each device's threshold offset has a sigma of 10 mV over the square root of its fins. At the currents of this bias every ratio device runs in weak inversion, where gm/I is near 25 per volt, so a mirror needs hundreds of fins on both sides for an error under 1 %. An eight-device stack of 512 fins has an offset of 0.44 mV per device and about 0.16 mV for the stack. The core's sensitivity falls with the 210 mV across its resistor. Every mirror error adds to the branch it feeds, and ptdc also carries the offsets of the sixteen unit stacks, which average to about 1 % on their own. The figures above are the whole spread with every device drawn.

## Corner currents against the first cut

At tt every current lies within 1 % of the first cut. At ss the pico load carries 16 % more and the ptdc unit 19 % more, and at ff 7 % and 10 % less (biasspread bench above against the same bench on circuits/bias.sp of commit fd8e8b3). The first cut's core rose by 2.8 % per 10 mV, so the 35 mV lower supply at ss took about 10 % from every current and the 35 mV higher supply at ff added about 10 %. A core that holds its current over the supply loses that spread. The band plan, TDC trim and gain trim were sized for the wider spread, so the narrower spread lies inside their ranges. The figures below come from the osc, tdc and noise benches on this bias (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz, fmax_ghz | 1.248, 10.969 | 0.972, 8.170 | 1.663, 14.131 |
| overlap_min_pct | 55.1 | 35.7 | 66.3 |
| irange, band, DAC code at 5.0 GHz | 4, 9, 368 | 7, 10, 444 | 2, 8, 519 |
| dac_5g_cold_code, dac_5g_hot_code | 498, 346 | 291, 447 | 522, 203 |
| tdc range, trim, lsb_ps, range_ns | 1, 21, 20.80, 3.6 | 1, 27, 22.53, 3.2 | 1, 16, 21.10, 3.2 |

The tdc bench ran with `--corner ss` and `--corner ff` as well, which covers the slow and cold crossing (range 2, trim 12, 20.65 ps) and the fast and hot crossing on low supply (range 0, trim 27, 21.67 ps). Every tdc row is met, but at ss and ff the range fell from 3.6 to 3.2 ns, cal_steps reads 149 at ss and 172 at ff (156 to 158 before), offset_steps reaches 6.1 at ff, and one R11 case failed at ff. At ss the calibration now lands near the top of range 1 (trim 27) instead of range 2.

At ff the duty bench (`signoff sim signoff/lanclk.toml duty --corner ff`, schematic) ran the 20 seeds from 4.81 to 5.14 GHz at the nominal codes, against 2.85 to 6.27 GHz with the first cut, and needed no band hop (27 before). Duty stayed between 49.70 and 52.41 %.

The noise bench at ff (`signoff sim signoff/lanclk.toml noise --corner ff -j 1`, commit e9292b5, model estimate from schematic simulations) gives jitter_ps 3.35, of which the bias is 1.66 ps, against 8.54 and 7.85 ps with the 500 kohm filter. The ring devices give 1.88 ps, the ICO current sources 1.20 ps and the DAC 1.82 ps. The run took 9.8 CPU minutes of ngspice.

## Design failures

**Spread of the first cut.** The first core used a 2-fin diode, an 8-fin degenerated device with about 95 mV across 3.5 kohm, 2-fin pmos mirrors and a 1-fin ptdc mirror, and its 2-fin diode fed 50-fin mirrors. The biasspread bench on it (circuits/bias.sp of commit fd8e8b3, schematic) gave a pico sigma of 11.4, 5.6 and 19.7 % and a ptdc sigma of 10.8, 6.6 and 18.2 % at tt, ss and ff, and its supply steps moved pico by 3.0, 3.3 and 2.6 % per 10 mV. This was the reason for the redesign.

**Beta-multiplier of one threshold.** A core of one nmos flavour with the mirror drains held equal (K = 16, stacked) settled with its N2 in saturation and behaved as a proportional-to-absolute-temperature reference. Its current rose by 69 % from -40 to 125 C at tt (DC study of the core with an ideal amplifier, schematic), against 18 % for the first cut, whose degenerated device ran near triode with its drain on the supply-dependent pmos diode. The threshold step between an rvt diode and a slvt device replaced it, and the fin ratio of 16 sets the temperature slope.

**Amplifier out of headroom.** With dense pmos_lvt core mirrors (pgate near 0.23 V) and slvt inputs, the amplifier's output device sat at 15 to 60 mV and sense ended 30 to 80 mV away from ngate at ss. The core mirror moved to slvt at low density and the inputs to lvt.

**Stacked amplifier devices.** With four-device stacks in the tail and the load, the DC operating point failed at ff after gmin and source stepping. The amplifier is now five single devices.

**Slow start.** A kick that sensed ngate alone released as soon as ngate rose, while sense was still held low by Ncore_n2. The amplifier then slewed pgate on its 1 uA tail, and the core took 200 ns to start at tt. The pico filter's bypass had opened by then, and pico kept its start-up level. The kick now senses ngate and sense together.

**Ringing.** With only 200 fF from pgate to vdd, a current pulse into pgate rang with a damping ratio near 0.3. A Miller capacitor of 500 fF from pgate to sense removed the ringing.

**Kick current at 125 C.** With 1-fin rvt pull-ups and 2-fin slvt pull-downs, the NAND output rose to 0.19 V at ff, 125 C and 0.735 V, and the kick device moved sense 33 mV off ngate. The enable pull-up is now two rvt devices in series, and the pull-downs are 4-fin slvt devices.

**Bypass too short and too weak.** With the first cut's 40 ns delay and an nmos bypass alone, pico stayed near its start level at ff, because the core had not settled when the bypass opened and the nmos device had little gate drive near vdd. The delay is now 100 ns, and a pmos device in parallel passes the high levels.

**Gate load on ngate.** With Ncore_n2 as an eight-device stack of 8192 fins, ngate carried several pF of gates, and at ss and -40 C the core started only 35 to 40 ns after en. Ncore_n2 is now a two-device stack of 2048 fins with the same width over length.

**Fault no longer seen.** A ptdc diode of eight unit stacks settles 2 pF within a few ns, so the planted fault of Ctdc would no longer have moved bias_settle. The 30 kohm resistor between the diode and ptdc keeps the capacitor's time constant visible (230 to 455 ns with 2 pF, above).

**Seeds without an operating point.** Over DC runs of 60 seeds at each corner with the biasspread loads, about one run in a hundred failed to converge with a node shunt of 1 Tohm, and the first cut failed one of 180 without a shunt. The bench shunts every node with 10 Gohm for the seeded runs, as the duty bench does, and no seed has failed with it. The supply and temperature runs go without the shunt, because its 33 pA at pico moves the 8 Mohm filter by 0.3 mV.

**Pushing at ss.** The osc bench gave 5.49 MHz/mV at ss on this bias. Two more attempts were made and not kept. Holding the drain of a replica of the pico diode at a fixed 0.38 to 0.50 V with an ideal amplifier lowered the sources' term at ss from 2.39 to between 2.09 and 0.76 % per 10 mV, but it raised the ICO current at ss by 9 to 26 % against 0 to 9 % at tt, because a replica without the ICO's switch and at another drain level does not match the sources (DC study, schematic with an ideal amplifier). A pmos of two 8-fin lvt devices from vdd into picod with its gate on ngate, whose current rises with the supply, brought the osc bench at ss to 4.37 MHz/mV, but the bench's operating point then failed at ff, it turned the sources' term at ff to -0.58 % per 10 mV, and it lowered the ICO current by 4 to 8 %. The drain term belongs to the ICO and DAC sources, which need more headroom than 0.285 V at ss.
