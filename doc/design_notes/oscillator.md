# Oscillator

The oscillator is a four-stage pseudo-differential ring whose supply rail is the control node vctl. Every current that sets the frequency flows into vctl: the ICO base current (pico mirrored and scaled by irange), the 10-bit DAC and the proportional path. Only the ring stages draw current from vctl, so vctl settles where the ring absorbs the injected current, and frequency rises with current. A 4-bit switched-capacitor bank on every ring node selects the band. The restorer turns op0/on0 (swing 0 to vctl) into the full-rail clock.

## Blocks

| Block | File | Devices | Content |
|---|---|---|---|
| bias | circuits/bias.sp | 21 | lvt beta-multiplier with start-up, pico branch with RC filter, ptdc unit stack |
| ico | circuits/ico.sp | 95 | ring, cross-coupled pairs, band bank, irange sources |
| dac | circuits/dac.sp | 167 | 31 thermometer cells, 5 binary cells, reference scaled by irange |
| prop | circuits/prop.sp | 35 | kp-weighted source and sink, steering switches, dump buffer |
| restore | circuits/restore.sp | 8 | cross-coupled restorer and output inverter |

The five blocks hold 326 devices.

## Ports

| Block | .subckt line |
|---|---|
| bias | bias en pbias nbias pico ptdc vdd vss |
| dac | dac therm0 ... therm30 bin0 bin1 bin2 bin3 bin4 irange0 irange1 irange2 pico vctl vdd vss |
| ico | ico vctl band0 band1 band2 band3 irange0 irange1 irange2 pico en op0 op1 op2 op3 on0 on1 on2 on3 vdd vss |
| prop | prop up upb dn dnb kp0 kp1 kp2 kp3 kp4 pbias nbias vctl vdd vss |
| restore | restore op0 on0 clk vdd vss |

## Operation

The ring stages are slvt inverters of 24 fins on vctl. Each pair op[k], on[k] is held in antiphase by a cross-coupled pair of 16 fins, and op[k] follows op[k-1] one stage later. The last stage crosses over (op0 from op3, on0 from on3), so the period is eight stage delays. Every ring node carries a fixed 2.2 fF and four binary capacitors of 1.3, 2.6, 5.2 and 10.4 fF (all times cscale), each switched at its bottom plate by an nmos_lvt switch. A capacitor is in while its band bit is low, so band 0 is the slowest band and band 15 the fastest.

The base current is two units of pico plus irange units (1, 2 and 4), where one unit is 5 pmos_slvt fins at the density of the pico diode. The base current therefore spans 2 to 9 units, and irange 4 matches the 32-fin pico diode to within 6 %. The DAC takes a fifth-scale copy of the same weights, so its full scale stays near 0.58 of the base current at every irange. Its MSB cells are cascoded pmos_slvt cells whose cascode gate is switched between pcas and vdd, and its LSB cells run on a separate gate line where one fin carries one LSB.

The proportional path steers kp units of about 3.5 uA. While UP alone is high the source current flows into vctl, while DN alone is high the sink current flows out of vctl, and otherwise both flow into a dump node. A unity-gain buffer (pmos input, 40 uA tail from pbias) and 500 fF hold the dump node at vctl. The source side is mirrored from a copy of the sink bank, so source and sink match within 1 % at kp 16.

en low cuts the base current and pulls op0 low, which stops the ring. The DAC has no enable of its own, but en low also powers the bias down and pico rises to vdd, so the DAC current stops as well. With en held low the osc netlist draws 0.23 uA at tt (schematic).

## Measured figures

Figures from the osc bench (bias, ico, dac, prop idle at kp 16, restore loaded by a divider input replica and 2 fF), schematic. The last two columns are the crossings: ss at 0.665 V and -40 C with passives +20 % (sc), and ff at 0.665 V and 125 C with passives -20 % (fh).

| Figure | tt | ss | ff | sc | fh | Unit |
|---|---|---|---|---|---|---|
| fmin_ghz (irange 0, band 0, DAC 0) | 1.24 | 0.84 | 1.75 | 0.71 | 1.81 | GHz |
| fmax_ghz (irange 7, band 15, DAC 1023) | 10.67 | 7.62 | 14.10 | 8.12 | 12.04 | GHz |
| overlap_min_pct | 53.8 | 41.7 | 66.5 | 45.7 | 65.1 | % |
| band_step_max_pct | 11.2 | 11.8 | 9.8 | 12.6 | 9.3 | % |
| dac_span_min_pct | 21.3 | 16.5 | 27.7 | 21.1 | 24.2 | % |
| kico_mhz_per_ua at 5 GHz | 9.19 | 9.26 | 12.87 | 10.54 | 12.29 | MHz/uA |
| dac_step_mhz at 5 GHz | 1.22 | 1.05 | 1.33 | 1.15 | 1.26 | MHz |
| dac_lsb_ua at 5 GHz | 0.132 | 0.114 | 0.103 | 0.109 | 0.103 | uA |
| ico_current_ua at 5 GHz (base plus DAC) | 336 | 311 | 257 | 287 | 241 | uA |
| vctl_v at 5 GHz | 0.367 | 0.364 | 0.332 | 0.385 | 0.280 | V |
| irange, band, DAC code nearest 5.0 GHz | 5, 8, 387 | 7, 11, 456 | 2, 8, 383 | 7, 11, 354 | 2, 9, 381 | |

The limits of the specification (fmin_ghz at most 2.5, fmax_ghz at least 5.0, overlap_min_pct at least 15) hold at every corner and at both crossings. At ss and sc the 5 GHz point needs the top irange, so the slow corners keep band and DAC range but no irange step. One osc run takes about 2 min of CPU when it runs alone.

### Doubled wire load

The osc bench with wire = 2 (schematic) shows how the margins move.

| Figure | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 |
|---|---|---|---|---|
| fmin_ghz | 1.24 | 1.19 | 0.84 | 0.81 |
| fmax_ghz | 10.67 | 9.30 | 7.62 | 6.44 |
| overlap_min_pct | 53.8 | 55.3 | 41.7 | 45.8 |
| kico_mhz_per_ua | 9.19 | 8.03 | 9.26 | 9.05 |
| irange, band, DAC code nearest 5.0 GHz | 5, 8, 387 | 6, 8, 336 | 7, 11, 456 | 7, 12, 410 |

At ss the top frequency falls from 1.52 to 1.29 times 5 GHz. An extracted ring that runs at less than 0.66 of its schematic speed would therefore miss 5 GHz at ss.

### Proportional path

Proportional current at kp 16 with vctl held at 0.39 V, from a DC check of bias and prop (schematic). Source and sink agree within 4 % at every corner. The kp for Kico x Ip = 0.10 x 5 GHz follows from the kico_mhz_per_ua above.

| Corner | Sourced (uA) | Sunk (uA) | Unit (uA) | Unit / DAC LSB | kp for 500 MHz |
|---|---|---|---|---|---|
| tt | 55.7 | 56.1 | 3.48 | 26 | 15.6 |
| ss | 40.7 | 41.8 | 2.54 | 22 | 21.2 |
| ff | 73.0 | 72.3 | 4.56 | 44 | 8.5 |
| sc | 36.6 | 37.9 | 2.29 | 21 | 20.7 |
| fh | 66.1 | 67.7 | 4.13 | 40 | 9.8 |

### Clock and power at 5 GHz

A short transient of the osc netlist with the codes nearest 5.0 GHz held constant gives the restorer duty cycle (schematic, no mismatch). With the mismatch term on, six seeds at tt gave 49.5 to 50.2 % and frequencies from 4.49 to 5.21 GHz at fixed codes.

| Corner | Frequency (GHz) | clk duty (%) |
|---|---|---|
| tt | 5.02 | 49.8 |
| ss | 5.02 | 48.6 |
| ff | 5.01 | 50.4 |
| sc | 5.00 | 49.6 |
| fh | 5.05 | 49.9 |

At tt the ICO supply pin draws 0.28 mA and the other four blocks with their loads 0.75 mA, about 0.72 mW in all.

The ring's incremental resistance at 5 GHz is about 300 ohm at tt (vctl moves 5 mV for 16.9 uA of DAC current). With the 300 fF decoupling capacitor and an estimated 50 fF of device load on vctl, the control node pole lies near 1.5 GHz, well above 100 MHz.

## Simulation notes

The operating point of the ring is its balanced state, so a transient that starts from it needs a small differential kick (the osc bench injects 50 uA for 20 ps into op0 and out of on0).

Nodes with fF loads and strong drivers make ngspice stop with "Timestep too small" at a 5 ps maximum step. Give every net of a testbench or top level its wire capacitor, and load dummy outputs.

## Design failures

**Ring latched in phase.** With cross-coupled pairs of 8 fins (a third of the stage) the ring has a stable static state in which op[k] equals on[k] and alternate stages are high. The operating point found that state on the osc bench (tt, schematic), and a single-ended kick of 100 uA did not leave it. The pairs were raised to 16 fins. A ring started in that state with a differential kick of 20 uA then oscillates within 1 ns, where the 8-fin pairs stay latched (tt, schematic).

**Stacked restorer.** A restorer with a pmos limiter in series with each latch device stopped transients at a 5 ps step with "Timestep too small" on the node between the two devices. The limiter was removed, the latch was made weak (one lvt fin against eight slvt input fins), and the output stage was skewed to restore the duty cycle.

**Tuning range too low.** With 4.8 fF fixed on every node and the stronger cross-coupled pairs, 5 GHz needed the top irange at tt (irange 7, band 8, DAC 521 on the osc bench, tt, schematic), which leaves nothing for the slow corner. The fixed capacitor was cut to 2.2 fF, which moved 5 GHz to irange 5 and widened the band range from 2.8 to 3.4 in capacitance.

**Unloaded fast nodes.** The first osc runs stopped with "Timestep too small" at a 5 ps maximum step whenever the restorer switched. The dummy output of the restorer and the divider replica in the testbench had only 0.15 fF and slewed in about 1 ps. The dummy output now carries 3 fF (the clk load it copies), and the replica nodes carry 0.5 fF of next-stage gate load, after which the osc runs complete at every corner.
