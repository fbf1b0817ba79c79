# Edge logic: reference buffer, PFD, divider and output buffer

These four blocks carry the loop's edges. The reference buffer cleans up ref_in and drives the PFD, the TDC and the logic. The PFD compares ref with fb from the divider and drives the proportional path and the TDC. The divider brings the oscillator clock down by N, and the output buffer drives clk_out. All four are full-rail CMOS on pmos_rvt and nmos_rvt.

| Block | File | Devices |
|---|---|---|
| Reference buffer | circuits/refbuf.sp | 4 |
| PFD | circuits/pfd.sp | 42 |
| Divider | circuits/divider.sp | 67 |
| Output buffer | circuits/outbuf.sp | 4 |
| Total | | 117 |

## Divider

The divider is a chain of true single-phase clock (TSPC) stages with no reset: a divide-by-two on clk, a 2/3 cell, a second divide-by-two and a last stage that either passes its input or halves it. A static NAND mux selects the output. Every TSPC flip-flop has nine devices and samples the complement of its input on the rising clock edge, so a divide-by-two is one flip-flop with its output fed back.

| sel1 | sel0 | N |
|---|---|---|
| 0 | 0 | 8 |
| 0 | 1 | 12 |
| 1 | 0 | 16 |
| 1 | 1 | 24 (unused) |

The 2/3 cell holds two flip-flops, a and b. Flip-flop a has a NOR merged into its first stage and computes a = NOR(a, m) with m = NOR(b, not sel0). Flip-flop b follows with b = not a. With sel0 low the cell halves its clock, and with sel0 high it runs through three states. The fourth state (a = 1, b = 0) returns to the cycle on the next clock, so the divider starts from any power-up state. fb has a 50 % duty cycle at every N because the last two stages are toggles.

| Port | Direction | Description |
|---|---|---|
| clk | in | Full-rail oscillator clock from the restorer, 7 fins of gate |
| sel0, sel1 | in | Division select, static, full rail |
| fb | out | Divided clock to the PFD fb input |

The storage nodes of a TSPC flip-flop float while its clock is low. Because of this a DC operating point needs a shunt, so add `.options rshunt=1e10` to every deck that contains the divider.

## PFD

Each input has a flip-flop with D tied high, built from two dynamic stages. The arm node (uarm, darm) is precharged while the input is low and the reset is released. The rising input edge then discharges the output node (upn, dnn) through a stack of two devices. A NAND of the two buffered outputs (bothn) feeds the both buffer and the reset NAND. The path from the NAND round the flip-flops sets the reset delay, about 35 ps at tt, so no separate delay line is needed. en low forces the reset, so both flip-flops stay cleared.

The input device is placed next to the switched node in both stacks. With the opposite order, the falling reset would share charge from the stack node into uarm, and arming would pull charge out of upn. A weak stacked pmos keeper holds upn high while the flip-flop is armed.

Each output is buffered in true and complement form. The complement (upb) takes two inverters from upn and the true output (up) takes a pass gate and one inverter, so the two cross at mid-swing within about 3 ps. The UP and DN halves are identical.

| Port | Direction | Description |
|---|---|---|
| ref | in | Reference from the reference buffer, 3 fins of gate |
| fb | in | Feedback from the divider, 3 fins of gate |
| en | in | Active high, reset held while low |
| up, upb | out | UP pulse and its complement to prop, up also to the TDC start |
| dn, dnb | out | DN pulse and its complement to prop, dn also to the TDC |
| both | out | AND of UP and DN, to the TDC stop |

With en high and both inputs static, the reset loop has no unique DC state, so the operating point will not converge. Hold en low at time zero and raise it afterwards, as the start-up sequence does.

## Reference and output buffers

The reference buffer is two inverters (2 and 3 fins). It drives the PFD ref input, the TDC ref input, the logic and 1 fF of wire.

The output buffer is two inverters, 3n/4p and 14n/18p, into 20 fF. Its input adds 7 fins of gate to clk. The pmos of the last stage is one size up so that rise and fall match at tt, which keeps the duty cycle of clk.

## Simulation notes

On the stiff nodes next to an ideal source, ngspice with the ASAP7 models and trap can ring from step to step and then stall on a 1e-23 s time step. The default charge tolerance (1e-14 C) is far above the charge on a sub-fF node, so both testbenches set `chgtol=1e-18 xmu=0.45`, where xmu adds a little damping to trap. Expect about 2.5 times the CPU time of the default settings. The pfd testbench also puts 20 fF of pad on each 50 ohm input.

The div testbench drives clk from a sine source through a shaping inverter and a 3-fin restorer-like inverter, with the output buffer and 20 fF on the same clk. It starts every run from the state (a, b) = (1, 0) and checks the last two fb periods against N input periods, so a start-up glitch does not count. For each N it steps down through 18.2, 12.5, 8 and 5.6 GHz until one passes, then confirms 5 GHz, where it also measures the divider supply power at N = 16. fmax_ghz is therefore the highest passing point of that list, not a true maximum. A run takes 66 to 99 s of CPU time.

In the pfd testbench fb is 100 ps late, 100 ps early or aligned with ref, and every input has its own 50 ohm source and reference buffer. Widths are taken at mid-swing. path_offset_ps is the fb-to-DN delay minus the ref-to-UP delay in the aligned case, and complement_skew_ps is the largest gap between up and upb (or dn and dnb) crossings.

## Results

All figures are from schematic simulation. The crossings are slow and cold (ss, 0.665 V, -40 C) and fast and hot at low supply (ff, 0.665 V, 125 C).

| Figure | Bench | tt | ss | ff | ss cold | ff hot | tt, wire = 2 |
|---|---|---|---|---|---|---|---|
| fmax_ghz | div | 18.2 | 18.2 | 18.2 | 18.2 | 18.2 | 18.2 |
| divider power at 5 GHz, N = 16 (uW) | div | 4.7 | 4.1 | 5.5 | 3.9 | 4.7 | 7.1 |
| up_width_late_ps | pfd | 137.5 | 152.3 | 127.7 | 145.0 | 137.1 | 148.8 |
| dn_width_late_ps | pfd | 38.4 | 53.4 | 28.4 | 46.2 | 38.0 | 48.9 |
| up_width_early_ps | pfd | 37.2 | 51.4 | 27.6 | 44.8 | 36.6 | 46.5 |
| dn_width_early_ps | pfd | 139.9 | 155.4 | 129.7 | 147.7 | 139.5 | 150.2 |
| up_width_zero_ps | pfd | 37.9 | 52.8 | 28.1 | 45.6 | 37.6 | 47.4 |
| dn_width_zero_ps | pfd | 39.9 | 55.5 | 29.6 | 47.8 | 39.7 | 49.5 |
| both_width_ps | pfd | 30.8 | 42.3 | 23.1 | 36.8 | 30.5 | 37.3 |
| reset_width_ps | pfd | 35.4 | 49.1 | 26.4 | 42.1 | 35.1 | 45.2 |
| path_offset_ps | pfd | -1.8 | -2.5 | -1.4 | -2.0 | -1.8 | -1.7 |
| complement_skew_ps | pfd | 1.5 | 2.3 | 1.2 | 1.6 | 1.6 | 3.0 |
| up_leads | pfd | 1 | 1 | 1 | 1 | 1 | 1 |

fmax_n8_ghz, fmax_n12_ghz and fmax_n16_ghz are each 18.2 in every column. The negative path offset comes from the TDC input load on ref, which the fb net does not carry. Over ten mismatch seeds at tt (pfd testbench, mismatch = 1) the path offset ranged from -3.3 ps to +0.1 ps.

A few checks were run once in scratch decks rather than in a testbench:

| Check | Corner | Result |
|---|---|---|
| Six dividers from random initial states (.ic on 15 nodes each), 5 GHz, sel 00, 01, 10, 11 | tt | Ratios 8, 12, 16, 24 |
| Four dividers from random initial states, 2 GHz | ss | Ratios 8, 12, 16, 24 |
| Four dividers from random initial states, 5 GHz | ff | Ratios 8, 12, 16, 24 |
| PFD with en held low, ref and fb toggling | tt | up and dn below 0.3 mV |
| PFD with fb stopped, 20 ns | ss | up held high, upn below 15 mV |
| PFD aligned inputs, pulse height | ff | up reaches 0.746 V, upb falls to -16 mV |
| Output buffer at 5 GHz into 20 fF, high time out minus in | tt, ss, ff, ss cold, ff hot | +0.4, +0.1, +0.4, +0.6, +0.4 ps |
| Output buffer rise and fall, 10 to 90 % | tt, ss, ff | 33/32, 51/47, 22/23 ps |

At 5 GHz and tt the output buffer and its input driver draw 83 uA, about 0.06 mW.

## Design failures

**PFD reset overlap too long.** The first PFD had three inverters in the reset path, which gave 70 ps of UP and DN overlap (both_width_ps) at tt (pfd testbench, tt, schematic). One inverter brought it to 54 ps, but with doubled wire load it grew to 76 ps, because the reset was taken after the both buffer and its TDC load. The reset now comes from bothn ahead of that buffer, with no delay inverter. The overlap is 31 ps at tt and 37 ps with doubled wire load.

**UP led its complement.** up crossed 9 ps ahead of upb at tt (pfd testbench, tt, schematic). The 1-fin inverter that makes upi drove the NAND, the keeper and the upb inverter, so upb came late. A 2-fin inverter brings the skew down to 1.5 ps.

**No operating point.** Both the divider and the PFD failed the DC operating point at tt, and gmin and source stepping did not help. The TSPC storage nodes float while their clock is low, and the PFD reset loop with en high has no unique DC state. The testbenches now add a 1e10 ohm shunt and raise en after the operating point, and the PFD has keepers on upn and dnn.

**Transient stalls.** The first div and pfd runs stopped with "timestep too small" (about 1e-23 s) on the node next to the source, at pulse corners and later with a sine source too, at tt, ss and ff (div and pfd testbenches, schematic). Raising itl4, changing the solver, gmin, trtol, or a pad capacitor alone did not help. A tighter charge tolerance with a little damping did, as described under simulation notes.
