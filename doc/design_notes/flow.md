# Loop logic layout notes

The loop logic (rtl/, top lanclk_logic, without lanclk_checks) is placed and routed by the stock OpenROAD flow of the PDK's asap7 platform. `flow/run.sh FOLDER` runs the flow into FOLDER and then times the routed design twice, once with the slow library alone and once with the fast library alone (flow/report.tcl), because sign-off judges one corner at a time. `make flow` runs it into build/flow. `make layout-plot` draws doc/logic_layout.png from build/flow.

The flow bench (`signoff sim signoff/lanclk.toml flow`) runs the flow in two parts into its own folder. `flow/run.sh FOLDER floorplan` synthesises the logic, makes the first floorplan and counts the endpoints without a constraint on it (flow/floorplan.tcl, slow library). If any are found, the bench stops there and prints only unconstrained_endpoints and bench_cpu_minutes, because the repairs and the routed timing would leave those endpoints out. Otherwise `flow/run.sh FOLDER` carries the same folder on to the routed layout, and the bench prints every figure from the routed design. The layout adds buffers but no endpoints, so the floorplan's count stands for the routed design's own.

## Set-up

| Setting | Value | Reason |
|---|---|---|
| HDL front end | slang, `-D SYNTHESIS` | lanclk_checks is left out of the source list |
| Cells | LVT, with SLVT allowed to repair | the count tap counter misses 400 ps at the slow corner with RVT |
| Synthesis corner | WC (slow) | |
| Repair corners | slow (WC NLDM) and fast (BC NLDM) | |
| Libraries of the steps | run-time copies without the cells kept out, written by flow/run.sh with flow/trim_liberty.py | halves the loading of every step; the corner reports and the floorplan check read the kit's own files |
| Adders | mapped by ABC, no full-adder cells | ripple chains of FAx1 and HAxp5 missed both the count and the reference paths |
| Cells kept out (DONT_USE_CELLS) | the platform's list and AO221x, AO222x, AO32x, OA211x, OA22x, OR4x | pin access, see Router run time below |
| Core utilisation, aspect, margin | 50 %, 1, 2 um | a smaller routing grid |
| Placement density | 0.60 | |
| Routing layers | M2 to M5 (clocks M4 to M5) | M6 and M7 carried under 0.5 % of the wire |
| Global routing capacity | M2 cut by 50 %, M3 to M5 by 25 % (flow/fastroute.tcl) | leaves M2 to the pin-access vias |
| Detailed routing | `-no_pin_access`, up to 64 iterations | global routing's pin access is kept in the database |
| Hold margin | 20 ps | |
| Repair after the tree | SKIP_CTS_REPAIR_TIMING with flow/post_cts.tcl | sources the constraints with the tree built, repairs, legalises |
| Pins | placed by the flow's place_pins for wire length | |

The die is 50.2 um square with a core of 2117 um². The flow grows the 51 % placement utilisation to 52 % with its repairs.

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

These figures come from the logic's layout, from `signoff sim signoff/lanclk.toml flow -j 2 --out build/sim_flow` (corner tt, at which the rows bind) with the flow files of commit e17d2fa, run in a detached work tree under /tmp on a machine shared with other jobs. The whole run took 38.2 minutes wall and 47.64 CPU minutes (bench_cpu_minutes, the flow's processes summed over both threads). Detailed routing took most of it: 1424, 114, 55, 4 and 4 violations over its first five iterations and 0 at the end.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_slow_ns | 0.0264 | at least 0 |
| hold_slack_slow_ns | 0.0445 | at least 0 |
| setup_slack_fast_ns | 0.1975 | at least 0 |
| hold_slack_fast_ns | 0.0227 | at least 0 |
| unconstrained_endpoints | 0 | at most 0 |
| route_violations | 0 | at most 0 |
| logic_area_um2 | 1094.2 | |
| logic_cells | 8465 | |
| bench_cpu_minutes | 47.64 | |

The worst setup path at the slow corner is still the count tap counter (feedback_counter.counter[9], 26.4 ps). Keeping the six cell families out raised the cell count from 8261 to 8465. Routed wire length is 26.9 mm on a die 50.2 um square.

![Routed loop logic, metals M2 to M6](../logic_layout.png)

The picture is drawn by `make layout-plot FLOW_WORK=build/sim_flow/spec/flow/tt/orfs` (scripts/plot_layout.py) from the GDS of that run. M6 carries only the power grid.

## Layout fault

The fault tests/faults/done_clock_bit.patch puts the done clock of flow/constraint.sdc on raw[40] instead of raw[41], an off-by-one in a bus index. The registers that raw[41] clocks (the TDC holding banks and their toggle) then have no clock, so their endpoints carry no constraint. The flow bench counts them on the floorplan, stops there, and logic_unconstrained must fail. The routed rows print nothing in that run, so they fail as unmeasured too.

`signoff sim signoff/lanclk.toml flow -j 1` on a patched copy (a detached work tree of commit 64ac0dc under /tmp, `patch -p1` with the fault) stopped after the floorplan with 84 unconstrained endpoints, and logic_unconstrained missed (84 against at most 0). That run took 1.9 minutes wall and 1.68 CPU minutes. The clean figure, 0, comes from the run under Results.

## Failures met

**Clock period for ABC.** The first synthesis ran ABC without a delay target, because the flow reads the period from the first `-period` of the constraints, and that was a Tcl variable. The reference clock's period is now written as a number.

**Reference path at the slow corner.** With RVT cells and the kit's full-adder mapping, the path from the decoder's toggle through the multiply into the accumulator and its thermometer outputs missed by 306 ps before placement. An ABC target of 2400 ps made it worse (-485 ps), and Booth multipliers too (-608 ps). Wrapped operators need the flow's hierarchical mode, which was not tried. The adders are now left to ABC (ADDER_MAP_FILE empty) and the cells are LVT, which leaves the path 1.3 ns of slack.

**Count tap counter.** Once the reference path was met, the 11-bit counter of fb_count missed its 400 ps period, by 251 ps with RVT and 74 ps with LVT, through a carry chain of half adders and then a chain of OR gates from ABC. An ABC target of 400 ps gave the same netlist. SLVT throughout met it with 13 ps before placement, and LVT with SLVT swaps in repair met it with 1.5 ps, which was kept because fewer cells are SLVT. It was met with 31.9 ps after routing.

**Driving cell.** The constraints named BUFx2_ASAP7_75t_R as the inputs' driving cell, which an LVT library does not hold (STA-0453). The inputs now get a 20 ps transition instead.

**Router run time.** The flow bench took 36 to 68 CPU minutes, most of it in detailed routing: 8261 cells left about 1900 violations after the router's first iteration, and each later iteration took about 10 CPU minutes. Lower utilisation did not change the count. The markers of that first iteration (commit 587ca42, read against the placed cells) were M2 end-of-line keepouts (840), rechecks (330), end-of-line spacings (132) and shorts (101), nearly all inside the cells rather than at their edges, so they came from the M2 landings of neighbouring pins' access vias and from M2 routes through the cells. They clustered on a few multi-input cells: 2.5 markers on every AO221x1, 1.2 on every AO32x1, 0.85 on OA22x2, about 0.5 on OA211x2, OR4x1 and AO222x2, against 0.26 on AO21x1 and 0.2 on a flip-flop. Pin access itself took about 5.5 CPU minutes, and ran twice, once in global routing and once more in detailed routing. Those cells are now kept out, the detailed router takes global routing's access points (`-no_pin_access`, which gave the same 1901 markers on the same database), M2's global routing capacity is halved, and the routing stops at M5 on a core at 50 % utilisation. In trial runs of the flow the first iteration then left 1687 markers with the cells kept out, 1440 with M2's capacity halved as well, and 1424 with M5 and 50 % added, but it still took about 12 CPU minutes, and the second iteration about 15. The run-time library copies halve the time that every step spends reading the libraries (16 to 8 s for a step that only loads the design). The flow still takes about 50 CPU minutes, over three quarters of it in pin access and detailed routing, which scale with the number of cells and the markers that remain.
