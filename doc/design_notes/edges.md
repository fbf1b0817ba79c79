# Edge logic: reference buffer, PFD, divider and output buffer

These four blocks carry the loop's edges. The reference buffer cleans up ref_in and drives the PFD, the TDC and the logic. The PFD compares ref with fb from the divider and drives the proportional path and the TDC. The divider brings the oscillator clock down by N, and the output buffer drives clk_out. All four are full-rail CMOS on pmos_rvt and nmos_rvt.

| Block | File | Devices |
|---|---|---|
| Reference buffer | circuits/refbuf.sp | 4 |
| PFD | circuits/pfd.sp | 50 |
| Divider | circuits/divider.sp | 71 |
| Output buffer | circuits/outbuf.sp | 12 |
| Total | | 137 |

## Divider

The divider is a chain of true single-phase clock (TSPC) stages with no reset: a divide-by-two on clk, a 2/3 cell, a second divide-by-two and a last stage that either passes its input or halves it. A static NAND mux selects the output. Every TSPC flip-flop has nine devices and samples the complement of its input on the rising clock edge, so a divide-by-two is one flip-flop with its output fed back.

| sel1 | sel0 | N |
|---|---|---|
| 0 | 0 | 8 |
| 0 | 1 | 12 |
| 1 | 0 | 16 |
| 1 | 1 | 24 (unused) |

The first divide-by-two output (h1) is also brought out as count, at half the clock frequency, for the frequency counter in the logic. A minimum inverter taps h1, so the fastest node of the divider sees only 2 more fins of gate, and a 2-fin inverter drives count with its 1 fF of wire and one logic input. The h1 driver has 3 fins on each side to carry the tap at full speed.

The 2/3 cell holds two flip-flops, a and b. Flip-flop a has a NOR merged into its first stage and computes a = NOR(a, m) with m = NOR(b, not sel0). Flip-flop b follows with b = not a. With sel0 low the cell halves its clock, and with sel0 high it runs through three states. The fourth state (a = 1, b = 0) returns to the cycle on the next clock, so the divider starts from any power-up state. fb has a 50 % duty cycle at every N because the last two stages are toggles.

| Port | Direction | Description |
|---|---|---|
| clk | in | Full-rail oscillator clock from the restorer, 8 fins of gate |
| sel0, sel1 | in | Division select, static, full rail |
| fb | out | Divided clock to the PFD fb input |
| count | out | Clock divided by two, to the logic's frequency counter |

The storage nodes of a TSPC flip-flop float while its clock is low. Because of this a DC operating point needs a shunt, so add `.options rshunt=1e10` to every deck that contains the divider.

## PFD

Each input has a flip-flop with D tied high, built from two dynamic stages. The arm node (uarm, darm) is precharged while the input is low and the reset is released. The rising input edge then discharges the output node (upn, dnn) through a stack of two devices. A NAND of the two buffered outputs (bothn) feeds the both buffer and the reset NAND. The path from the NAND round the flip-flops sets the reset delay, about 36 ps at tt, so no separate delay line is needed. en low forces the reset, so both flip-flops stay cleared.

The input device is placed next to the switched node in both stacks. With the opposite order, the falling reset would share charge from the stack node into uarm, and arming would pull charge out of upn. A weak stacked pmos keeper holds upn high while the flip-flop is armed.

Each output is buffered in true and complement form. The complement (upb) takes two gates from upn and the true output (up) takes a pass gate and one inverter, so the two cross at mid-swing within about 3 ps. Apart from the force gating below, the UP and DN halves are identical.

force_up high holds UP high and DN low for the gain trim, which counts the oscillator with the proportional path fully on. It acts on the output buffers, not on the flip-flops. On the UP side the first gate is a NAND of upn and the inverted force_up, and on the DN side it is a NOR of dnn and force_up, so upi is held high and dni low. force_up also opens both pass gates, and a small device pulls upd low and dnd high. The stacked devices of the NAND and the NOR are doubled, so with force_up low both gates switch like the 2-fin inverters they replace. Because dni is held low, bothn stays high and no reset is raised while UP is forced. force_up overrides en at the outputs, and en low still holds both flip-flops reset underneath. When force_up falls, any flip-flops left set by the edges that came while it was high are cleared by one ordinary reset.

| Port | Direction | Description |
|---|---|---|
| ref | in | Reference from the reference buffer, 3 fins of gate |
| fb | in | Feedback from the divider, 3 fins of gate |
| en | in | Active high, reset held while low |
| force_up | in | Active high, UP held high and DN low |
| up, upb | out | UP pulse and its complement to prop, up also to the TDC start |
| dn, dnb | out | DN pulse and its complement to prop, dn also to the TDC |
| both | out | AND of UP and DN, to the TDC stop |

With en high and both inputs static, the reset loop has no unique DC state, so the operating point will not converge. Hold en low at time zero and raise it afterwards, as the start-up sequence does.

While UP is forced, the DN keeper is on (dni is low), so each fb edge fires dnn against the keeper and dnn recovers when fb falls. This costs a few microamperes while fb is high and has no effect on the outputs.

## Reference and output buffers

The reference buffer is two inverters (2 and 3 fins). It drives the PFD ref input, the TDC ref input, the logic and 1 fF of wire.

The output buffer is a NAND of clk and a latched clk_en, followed by a 14n/18p inverter into 20 fF. With clk_en low, mid is held high and clk_out low, so the fabric never sees the frequencies of the band search. clk_en comes from the reference domain and is asynchronous to clk, so it passes through a single-clock dynamic latch that is transparent while clk is low and holds while clk is high. The gate input of the NAND therefore changes only while mid is already high, and clk_out starts and stops on whole pulses. In the NAND the gate device (12 fins) sits next to vss and the clk device (4 fins) next to mid, so the stack pulls down about as hard as the 3-fin inverter it replaces. The buffer adds 10 fins of gate to clk, 8 in the NAND and 2 in the latch. The pmos of the last stage is one size up so that rise and fall match at tt, which keeps the duty cycle of clk.

The latch holds its state on charge while clk is high, which lasts about 100 ps at 5 GHz. If the oscillator stops with clk high, the gate keeps its last value until clk next falls.

| Port | Direction | Description |
|---|---|---|
| clk | in | Full-rail oscillator clock |
| clk_en | in | Active high, clk_out held low while low |
| clk_out | out | Output clock into 20 fF |

## Simulation notes

On the stiff nodes next to an ideal source, ngspice with the ASAP7 models and trap can ring from step to step and then stall on a 1e-23 s time step. The default charge tolerance (1e-14 C) is far above the charge on a sub-fF node, so both testbenches set `chgtol=1e-18 xmu=0.45`, where xmu adds a little damping to trap. Expect about 2.5 times the CPU time of the default settings. The pfd testbench also puts 20 fF of pad on each 50 ohm input.

The div testbench drives clk from a sine source through a shaping inverter and a 3-fin restorer-like inverter, with the output buffer and 20 fF on the same clk. The shaping node carries 0.15 fF of wire like every local net. It starts every run from the state (a, b) = (1, 0) and checks the last two fb periods against N input periods, so a start-up glitch does not count. In the same runs it checks the last two count periods against two input periods, and a point passes only when both hold. count is loaded with 1 fF of wire and a 1-fin inverter. For each N it steps down through 18.2, 12.5, 8 and 5.6 GHz until one passes, then confirms 5 GHz, where it also measures the divider supply power at N = 16. fmax_ghz is therefore the highest passing point of that list, not a true maximum. The divider power includes the count driver.

In the pfd testbench every detector has its own 50 ohm inputs, pads and reference buffers, and its outputs carry the gate loads of prop and the TDC and 1 fF of wire each. One detector sees fb 100 ps late and one 100 ps early. Ten more see fb at small skews of -2 to +6 ps in 1 ps steps and at +8 ps, where a positive skew makes fb late. The aligned one of them gives up_width_zero_ps, dn_width_zero_ps, reset_width_ps (the both pulse, which is the UP and DN overlap), reset_node_width_ps (the internal reset node), path_offset_ps (the fb-to-DN delay minus the ref-to-UP delay) and complement_skew_ps (the largest gap between the crossings of up and upb, or dn and dnb). Another aligned detector has force_up high from 0.1 ns to 1.5 ns, raised just after en so that the operating point sees it low. Its outputs are taken over 0.18 to 1.4 ns, which holds the first reference and fb edges, and force_ok is 1 when up and dnb stay above 90 % of the supply and upb, dn and both stay below 10 %. released_up_width_ps is the width of its first UP pulse after release. A last detector has en held low while ref and fb toggle 100 ps apart, and disabled_level_pct is the larger of its up and dn peaks as a share of the supply. Widths are taken at mid-swing on the pulses of the second reference edge, at 3.4 ns, and the run ends at 4.2 ns. It uses a maximum step of 2 ps so that a 1 ps skew is resolved, and it saves only the nodes that its measures read.

The small-skew detectors give the dead zone. For each skew the testbench takes the UP width minus the DN width and the least level that up, dn, upb and dnb reach (upb and dnb as the supply minus their lowest level), which is what the prop switches see. Between neighbouring skews the gain is the change of that width difference over the change of skew, ideally 1. dead_zone_ps adds up the skew intervals where the gain is below 0.5 or a pulse at either end stays below 90 % of the supply. small_skew_gain_min and pulse_level_min_pct are the least gain and the least level over the sweep. The sweep spans the detector's balance point at every corner, because the path offset is about -3 ps.

| Row | Limit | Reason |
|---|---|---|
| pfd_dead_zone | at most 1 ps | A twentieth of the TDC step and a fifth of the 5 ps that the static phase error budget gives the PFD input paths. |
| pfd_pulse_level | at least 90 % | The prop switches steer fully even at zero skew. |
| pfd_reset_width | 15 to 80 ps | The lower limit lets UP and DN reach full swing and lets both set the TDC's stop latch. The upper limit is twice the 40 ps design value, because the overlap sets the reference spur (-46 dBc expected at 40 ps against the -32 dBc limit) and UP and DN must be low again long before done, which comes at least 0.3 ns after the stop. |

## Results

All figures are from schematic simulation. Testbench figures come from `signoff sim`, one bench at one corner. The crossings are slow and cold (ss, 0.665 V, -40 C), fast and hot at low supply (ff, 0.665 V, 125 C), and passives against transistors (ss with rscale and cscale at 0.8, ff with both at 1.2). The div and biasstart figures at the crossings come from `make crossings`, which also writes the Crossings document.

| Figure | Bench | tt | ss | ff | ss cold | ff hot | ss, passives 0.8 | ff, passives 1.2 | tt, wire = 2 |
|---|---|---|---|---|---|---|---|---|---|
| fmax_ghz | div | 18.2 | 18.2 | 18.2 | 18.2 | 18.2 | 18.2 | 18.2 | 18.2 |
| divider power at 5 GHz, N = 16 (uW) | div | 7.1 | 6.2 | 8.3 | 5.9 | 6.9 | 6.2 | 8.3 | 10.9 |
| bias_ok | biasstart | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bias_settle_ns | biasstart | 20.2 | 29.8 | 14.7 | 30.6 | 15.0 | 19.9 | 26.5 | 20.3 |
| pico_current_ua | biasstart | 490 | 362 | 630 | 329 | 582 | 399 | 369 | 490 |
| ptdc_current_ua | biasstart | 159 | 115 | 208 | 109 | 184 | 124 | 122 | 159 |

fmax_n8_ghz, fmax_n12_ghz and fmax_n16_ghz are each 18.2 in every column, and the count tap passed at every point where fb did. The divider and the output buffer hold no resistor or capacitor scaled by rscale or cscale, so the passives columns of div repeat the ss and ff figures exactly. The divider power is higher than before the count tap (4.7 uW at tt), because the tap drives its 1 fF of wire and a logic input at 2.5 GHz.

A finer sweep at ss was run in a scratch deck (the div testbench with 22.2, 20 and 18.2 GHz at N = 8, run by ngspice outside signoff, with the output buffer before its clk_en latch on clk). The divider before the count tap passed 20 GHz and failed 22.2 GHz. The final divider does the same.

The PFD figures below come from the pfd testbench through `signoff sim signoff/lanclk.toml pfd --corner C`, one corner at a time. The clean-clone CI run of commit 04f1a48 gave the same dead zone, pulse level and reset width at tt, ss and ff. The tt, ss and ff columns are from the configured bench with the small-skew sweep. The ss cold, ff hot and wire = 2 columns come from its earlier revision with five detectors, which ran with a 5 ps maximum step and printed the both pulse as both_width_ps and the internal reset as reset_width_ps. At tt, ss and ff that revision gave the same widths as the current one to within 0.1 ps. The en-held detector was added after those three columns were run, so they have no disabled_level_pct. The current bench was also run at tt with `--at wire=2` for the small-skew figures of that column, and it gave the same reset_width_ps (38.3 ps) as the earlier revision. The small-skew figures were not run at the crossings.

| Figure | Bench | tt | ss | ff | ss cold | ff hot | tt, wire = 2 |
|---|---|---|---|---|---|---|---|
| dead_zone_ps | pfd | 0 | 0 | 0 | | | 0 |
| small_skew_gain_min | pfd | 1.076 | 1.083 | 1.073 | | | 1.125 |
| pulse_level_min_pct | pfd | 99.9 | 98.9 | 100.8 | | | 94.9 |
| up_width_late_ps | pfd | 135.7 | 149.8 | 126.1 | 143.2 | 134.9 | 146.2 |
| dn_width_late_ps | pfd | 37.5 | 52.0 | 27.9 | 45.4 | 36.8 | 47.2 |
| up_width_early_ps | pfd | 38.4 | 53.3 | 28.4 | 46.3 | 37.9 | 47.8 |
| dn_width_early_ps | pfd | 142.5 | 159.0 | 131.9 | 150.5 | 142.5 | 153.0 |
| up_width_zero_ps | pfd | 38.6 | 53.8 | 28.5 | 46.4 | 38.3 | 48.1 |
| dn_width_zero_ps | pfd | 42.0 | 58.3 | 31.3 | 50.0 | 42.0 | 51.8 |
| reset_width_ps | pfd | 31.9 | 43.7 | 23.9 | 38.1 | 31.4 | 38.3 |
| reset_node_width_ps | pfd | 36.4 | 50.3 | 27.2 | 43.3 | 36.0 | 46.0 |
| path_offset_ps | pfd | -2.9 | -3.7 | -2.4 | -3.1 | -3.1 | -3.0 |
| complement_skew_ps | pfd | 2.3 | 3.4 | 1.7 | 2.1 | 2.3 | 3.9 |
| up_leads | pfd | 1 | 1 | 1 | 1 | 1 | 1 |
| force_ok | pfd | 1 | 1 | 1 | 1 | 1 | 1 |
| force_up_level_pct | pfd | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| force_dn_level_pct | pfd | 0.003 | 0.004 | 0.004 | 0.002 | 0.005 | 0.001 |
| released_up_width_ps | pfd | 38.6 | 53.8 | 28.5 | 46.4 | 38.2 | 48.1 |
| disabled_level_pct | pfd | 0.014 | 0.014 | 0.017 | | | |

Over the small-skew sweep the UP minus DN width moves by 1.07 to 1.08 ps for each picosecond of skew at every corner, and it crosses zero between +2 and +4 ps of fb delay, where the path offset puts the balance point. UP, DN and their complements reach full swing at every skew (levels above 100 % are overshoot of the output edge). The bench takes 172 s at tt, 162 s at ss and 212 s at ff (wall time of one ngspice process on a shared machine).

The negative path offset comes from the TDC input load on ref, which the fb net does not carry. It grew by about 1 ps with the force gating (-1.8 ps at tt before), because the NAND and the NOR load upn and dnn slightly differently. Over ten mismatch seeds at tt the offset of the previous PFD ranged from -3.3 ps to +0.1 ps. The seeds were not run again.

The output buffer was run in a scratch deck (build folder, through a configuration that includes signoff/lanclk.toml) with clk at 5 GHz shaped as in the div testbench and 20 fF on clk_out. clk_en rises at 1.41 ns and falls at 4.00 ns, both while clk is high, which is the worst case for a shortened pulse. Duty and delay are taken at mid-swing on the first cycle after 2.55 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty of clk_out (%) | 50.73 | 49.42 | 51.32 |
| Duty of clk at the input (%) | 50.43 | 49.62 | 50.91 |
| Delay, rising clk to rising clk_out (ps) | 30.5 | 43.7 | 21.7 |
| Delay, falling clk to falling clk_out (ps) | 31.1 | 43.3 | 22.5 |
| clk_out rise and fall, 10 to 90 % (ps) | 32.9/32.4 | 61.2/49.3 | 19.6/22.2 |
| First pulse after clk_en rises (ps) | 101.4 | 98.5 | 102.7 |
| Last pulse before clk_en falls (ps) | 101.6 | 99.0 | 102.7 |
| clk_out while clk_en is low, largest (mV) | 0.39 | 0.30 | 0.54 |

One more check was run once in a scratch copy of the pfd testbench at tt, with the en-held detector also given the force_up pulse. up stayed at 0.700 V while forced and below 0.1 mV after release, dn stayed below 0.5 mV throughout, and the reset node never fell below 0.699 V, so the flip-flops stayed reset under the forced outputs.

The following checks were run once in scratch decks on the previous revision, before force_up, count and clk_en were added, and were not repeated:

| Check | Corner | Result |
|---|---|---|
| Six dividers from random initial states (.ic on 15 nodes each), 5 GHz, sel 00, 01, 10, 11 | tt | Ratios 8, 12, 16, 24 |
| Four dividers from random initial states, 2 GHz | ss | Ratios 8, 12, 16, 24 |
| Four dividers from random initial states, 5 GHz | ff | Ratios 8, 12, 16, 24 |
| PFD with fb stopped, 20 ns | ss | up held high, upn below 15 mV |
| PFD aligned inputs, pulse height | ff | up reaches 0.746 V, upb falls to -16 mV |

### Run time

| Bench | tt | ss | ff | Crossings |
|---|---|---|---|---|
| div, CPU s | 136 | 102 | 142 | 108 to 147 |
| biasstart, CPU s | 13 | 13 | 13 | 15 to 17 |
| pfd, CPU s | 35 | 37 | 54 | not run by make crossings |

Wall times were up to 56 s above the CPU times on a machine shared with other runs.

The decks now print their own CPU time as bench_cpu_minutes (oscillator notes, Run time of the osc bench). The pfd deck reads every figure at the second reference edge (3.4 ns) and ends at 4.2 ns instead of 7.4 ns, with force_up over the first edge. The div deck saves only fb, count and its supply current. One `signoff sim ... -j 1` run at each corner on commit c9fb7ab (schematic, on a machine shared with other simulations) gave:

| Bench | tt | ss | ff |
|---|---|---|---|
| pfd, bench_cpu_minutes | 1.17 | 1.16 | 1.46 |
| div, bench_cpu_minutes | 1.00 | 1.10 | 1.92 |
| biasstart, bench_cpu_minutes (corner, -40 C) | 0.34, 0.34 | 0.56, 0.50 | 0.44, 0.51 |

The pfd figures at the second edge equal those of the table above to the last digit shown (dead zone 0 ps, pulse level 99.9, 98.9 and 100.8 %, reset width 31.9, 43.7 and 23.9 ps, released UP 38.6, 53.8 and 28.5 ps, force_ok 1), and the divider divides at 18.2 GHz at every ratio and corner. The machine was loaded: the pfd deck's 4.2 ns took more CPU time there than its 7.4 ns in the earlier table, so these figures are not a measure of the trim alone, and pfd and div stay above one minute on it.

## Design failures

**PFD reset overlap too long.** The first PFD had three inverters in the reset path, which gave 70 ps of UP and DN overlap (both_width_ps) at tt (pfd testbench, tt, schematic). One inverter brought it to 54 ps, but with doubled wire load it grew to 76 ps, because the reset was taken after the both buffer and its TDC load. The reset now comes from bothn ahead of that buffer, with no delay inverter. The overlap is 31 ps at tt and 37 ps with doubled wire load.

**UP led its complement.** up crossed 9 ps ahead of upb at tt (pfd testbench, tt, schematic). The 1-fin inverter that makes upi drove the NAND, the keeper and the upb inverter, so upb came late. A 2-fin inverter brings the skew down to 1.5 ps.

**No operating point.** Both the divider and the PFD failed the DC operating point at tt, and gmin and source stepping did not help. The TSPC storage nodes float while their clock is low, and the PFD reset loop with en high has no unique DC state. The testbenches now add a 1e10 ohm shunt and raise en after the operating point, and the PFD has keepers on upn and dnn.

**Transient stalls.** The first div and pfd runs stopped with "timestep too small" (about 1e-23 s) on the node next to the source, at pulse corners and later with a sine source too, at tt, ss and ff (div and pfd testbenches, schematic). Raising itl4, changing the solver, gmin, trtol, or a pad capacitor alone did not help. A tighter charge tolerance with a little damping did, as described under simulation notes.

**Count tap slowed the divider.** The first count tap, a minimum inverter on h1 with the h1 driver unchanged, lowered the divider's true limit at ss (scratch sweep of the div testbench at N = 8, schematic). It failed at 20 GHz, where the divider without the tap passed. The fmax_ghz figure did not show it, because 18.2 GHz is the top of the testbench's list. The h1 driver now has 3 fins in place of 2 on both sides, and the divider passes 20 GHz again at ss.

**Runt pulses at clk_en edges.** The first gated output buffer was a plain NAND of clk and clk_en. With clk_en changing while clk was high, the first pulse after enable was 62 ps wide and the last before disable 55 ps, against 101 ps for a whole pulse (scratch output buffer run, tt, schematic). A latch on clk_en, transparent while clk is low, now gives whole pulses at both edges.

**div testbench stall at ff.** With the latched output buffer on clk, the div testbench stopped at ff on "Timestep too small" (1.25e-23 s at 2.857 ns, node shp, N = 16 at 5 GHz), so divider_speed had no figure (div testbench, ff and ff with passives at 1.2, schematic). The shaping node between the sine source and the clk driver had no capacitor of its own. With 0.15 fF of local wire on it, the run completes at ff.
