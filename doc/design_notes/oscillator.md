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

en low cuts the base current and pulls op0 low, which stops the ring. The DAC has no enable, so its current still flows into the stopped ring.

## Measured figures

Figures from the osc bench (bias, ico, dac, prop idle at kp 16, restore loaded by a divider input replica and 2 fF), schematic.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| fmin_ghz (irange 0, band 0, DAC 0) | 1.22 | 0.84 | 1.75 | GHz |
| fmax_ghz (irange 7, band 15, DAC 1023) | 10.71 | 7.33 | 14.08 | GHz |
| overlap_min_pct | 55.0 | 42.5 | 66.7 | % |
| largest band step | 10.7 | 11.8 | 9.6 | % |
| smallest DAC span | 21.3 | 16.8 | 27.2 | % |
| kico_mhz_per_ua at 5 GHz | 9.24 | 9.20 | 13.09 | MHz/uA |
| dac_step_mhz at 5 GHz | 1.22 | 1.05 | 1.35 | MHz |
| DAC LSB current at 5 GHz | 0.132 | 0.114 | 0.103 | uA |
| ICO current at 5 GHz (base plus DAC) | 336 | 311 | 258 | uA |
| vctl at 5 GHz | 0.367 | 0.364 | 0.332 | V |
| irange, band, DAC code nearest 5.0 GHz | 5, 8, 388 | 7, 11, 455 | 2, 8, 385 | |

The limits of the specification (fmin_ghz at most 2.5, fmax_ghz at least 5.0, overlap_min_pct at least 15) hold at all three corners. At ss the 5 GHz point needs the top irange, so the slow corner has band and DAC range left but no irange step. One osc run takes about 2 min 50 s of CPU at tt.

At tt and 5.0 GHz (irange 5, band 8, DAC 388) the restorer output runs at 5.02 GHz with a duty cycle of 49.0 % (schematic, no mismatch). The ICO supply pin draws 0.28 mA and the other four blocks with their loads 0.75 mA, about 0.72 mW in all.

The ring's incremental resistance at 5 GHz is about 300 ohm at tt (vctl moves 5 mV for 16.9 uA of DAC current). With the 300 fF decoupling capacitor and the estimated 50 fF of device load on vctl, the control node pole is near 1.5 GHz, well above 100 MHz.

Proportional path at tt with vctl held at 0.39 V (schematic): 55.7 uA sourced and 56.1 uA sunk at kp 16, so one kp step is about 3.5 uA. The unit is 26 DAC LSBs, and Kico x Ip at kp 16 is 9.24 x 55.9 = 516 MHz, or 0.103 of 5 GHz.

## Simulation notes

The operating point of the ring is its balanced state, so a transient that starts from it needs a small differential kick (the osc bench injects 50 uA for 20 ps into op0 and out of on0).

Nodes with fF loads and strong drivers make ngspice stop with "Timestep too small" at a 5 ps maximum step. Give every net of a testbench or top level its wire capacitor, and load dummy outputs.

## Design failures

**Ring latched in phase.** With cross-coupled pairs of 8 fins (a third of the stage) the ring has a stable static state in which op[k] equals on[k] and alternate stages are high. The operating point found that state and a kick of 100 uA did not leave it (osc bench, tt, schematic). The pairs were raised to 16 fins, and a ring started in that state with a 20 uA kick oscillates within 1 ns.

**Stacked restorer.** A restorer with a pmos limiter in series with each latch device stopped every transient at a 5 ps step with "Timestep too small" on the node between the two devices. The limiter was removed, the latch was made weak (one lvt fin against eight slvt input fins), and the output stage was skewed to restore the duty cycle.

**Tuning range too low.** The first band plan (4.8 fF fixed, 1.1 fF unit) put 5 GHz at the top irange at tt, which leaves no range for the slow corner. The fixed capacitor was cut to 2.2 fF and the unit raised to 1.3 fF, which moved 5 GHz to irange 5 and widened the band range.
