# Loop logic layout notes

The loop logic (rtl/, top lanclk_logic, without lanclk_checks) is placed and routed by the stock OpenROAD flow of the PDK's asap7 platform. `flow/run.sh FOLDER` runs the flow into FOLDER and then times the routed design twice, once with the slow library alone and once with the fast library alone (flow/report.tcl), because sign-off judges one corner at a time. `make flow` runs it into build/flow, and the flow bench (`signoff sim signoff/lanclk.toml flow`) runs it into its own folder and prints the figures. `make layout-plot` draws doc/logic_layout.png from build/flow.

## Set-up

| Setting | Value | Reason |
|---|---|---|
| HDL front end | slang, `-D SYNTHESIS` | lanclk_checks is left out of the source list |
| Cells | LVT, with SLVT allowed to repair | the count tap counter misses 400 ps at the slow corner with RVT |
| Synthesis corner | WC (slow) | |
| Repair corners | slow (WC NLDM) and fast (BC NLDM) | |
| Adders | mapped by ABC, no full-adder cells | ripple chains of FAx1 and HAxp5 missed both the count and the reference paths |
| Core utilisation, aspect, margin | 40 %, 1, 2 um | |
| Placement density | 0.60 | |
| Hold margin | 20 ps | |
| Repair after the tree | SKIP_CTS_REPAIR_TIMING with flow/post_cts.tcl | sources the constraints with the tree built, repairs, legalises |
| Pins | placed by the flow's place_pins for wire length | |

The die is 55.0 um square with a core of 2585 um². The flow grows the 40 % placement utilisation to 42 % with its repairs.

## Clocks

The constraints (flow/constraint.sdc) are in ps and fF and derate every delay by 5 % (0.95 early, 1.05 late).

| Clock | Port | Period | Source |
|---|---|---|---|
| clk_ref | clk_ref | 3200 ps | 312.5 MHz reference |
| done | raw[41] | 3200 ps | one TDC conversion per reference cycle |
| fb | fb | 3200 ps | divider output at the reference rate in lock |
| count | count | 400 ps | divider tap at half of 5.0 GHz |
| pclk | pclk | 10000 ps | APB clock, 100 MHz |

Every input is delayed by 20 % of its clock's period (straps and rst_n against clk_ref, raw[40:0] against done, APB inputs against pclk), and every output by 20 % of its clock's period (the analog controls against clk_ref, the APB outputs against pclk). Outputs are loaded with 2 fF.

## Crossings

No crossing is a false path. Each is bounded by a maximum delay of one destination period, and hold is checked on the aligned edges, except on the done to clk_ref path.

| From | To | Setup bound | Crossing |
|---|---|---|---|
| pclk | clk_ref | 3200 ps | register words through cdc_handshake, request synchroniser |
| clk_ref | pclk | 3200 ps | read-back words, acknowledge and reference watch synchronisers |
| clk_ref | count | 400 ps | the window gate into the two-flop synchroniser |
| count | clk_ref | 3200 ps | the held count and its toggle |
| clk_ref | fb | 3200 ps | the reference toggle into ref_watch |
| fb | clk_ref, pclk | 3200 ps, 10000 ps | ref_lost, synchronised and straight to pfd_en and locked |
| done | clk_ref | 3200 ps | holding registers and their toggle |
| rst_n | every register | 3200 ps | asynchronous reset, recovery |

The holding registers are timed to one reference period of setup. Their hold check is credited with 400 ps (set_min_delay -400), the least delay from the clk_ref edge that starts a measurement to its done edge, because a result is read only after its toggle has crossed. rst_n gets its own bound of 3200 ps, because it also clears the count registers and the clock-pair bound of 400 ps would otherwise apply to its recovery checks.

## Results

These figures come from the logic's layout, from `signoff sim signoff/lanclk.toml flow -j 2 --out build/sim_flow` (corner tt, at which the rows bind) with the flow files of commit d133e6e. The whole run took 31 minutes wall on two cores and 49.7 CPU minutes. Detailed routing took most of it (1901, 215, 117 and then 0 violations over four iterations).

| Figure | Value | Limit |
|---|---|---|
| setup_slack_slow_ns | 0.0319 | at least 0 |
| hold_slack_slow_ns | 0.0444 | at least 0 |
| setup_slack_fast_ns | 0.1981 | at least 0 |
| hold_slack_fast_ns | 0.0227 | at least 0 |
| unconstrained_endpoints | 0 | at most 0 |
| route_violations | 0 | at most 0 |
| logic_area_um2 | 1071.1 | |
| logic_cells | 8261 | |
| cpu_minutes | 49.67 | |

The worst setup path at both corners is the count tap counter (feedback_counter.counter[9], 31.9 ps at slow). The reference domain has 1.28 ns of setup slack at slow, and the holding registers 2.51 ns. 1127 of the 8261 cells were swapped to SLVT by the repairs. Routed wire length is 26.7 mm.

![Routed loop logic, metals M2 to M7](../logic_layout.png)

The picture is drawn by `make layout-plot FLOW_WORK=build/sim_flow/spec/flow/tt/orfs` (scripts/plot_layout.py) from the GDS of that run.

## Layout fault

The fault tests/faults/route_iterations.patch sets DETAILED_ROUTE_END_ITERATION to 1 in flow/config.mk, as a trial set-up left in place. The router then stops after its second iteration with violations left, and logic_route must fail.

`signoff run signoff/lanclk.toml --only faults` ran the flow bench on a patched copy of the project (the work tree at commit 13f95e5 plus the patch), where the router stopped at 215 violations and logic_route failed (215 against at most 0). The clean figure, 0 violations, comes from the run under Results, which ran in the work tree and not in a copy. signoff then started the whole spec on a clean copy with 8 jobs, which ended with status 143 after about five minutes, so the fault check itself reported an error. In a whole `signoff run` the clean side comes from the run's own spec check instead: the clean-clone CI run of commit bd178e7 caught the fault with 215 violations (1235 s for the faulted flow), and its own flow bench gave the figures under Results again to the last digit (23.7 minutes wall, 40.3 CPU minutes).

## Failures met

**Clock period for ABC.** The first synthesis ran ABC without a delay target, because the flow reads the period from the first `-period` of the constraints, and that was a Tcl variable. The reference clock's period is now written as a number.

**Reference path at the slow corner.** With RVT cells and the kit's full-adder mapping, the path from the decoder's toggle through the multiply into the accumulator and its thermometer outputs missed by 306 ps before placement. An ABC target of 2400 ps made it worse (-485 ps), and Booth multipliers too (-608 ps). Wrapped operators need the flow's hierarchical mode, which was not tried. The adders are now left to ABC (ADDER_MAP_FILE empty) and the cells are LVT, which leaves the path 1.3 ns of slack.

**Count tap counter.** Once the reference path was met, the 11-bit counter of fb_count missed its 400 ps period, by 251 ps with RVT and 74 ps with LVT, through a carry chain of half adders and then a chain of OR gates from ABC. An ABC target of 400 ps gave the same netlist. SLVT throughout met it with 13 ps before placement, and LVT with SLVT swaps in repair met it with 1.5 ps, which was kept because fewer cells are SLVT. It was met with 31.9 ps after routing.

**Driving cell.** The constraints named BUFx2_ASAP7_75t_R as the inputs' driving cell, which an LVT library does not hold (STA-0453). The inputs now get a 20 ps transition instead.
