# TDC

The TDC is a free-running ring of eight pseudo-differential stages (tdcring) and a sampler with its own control (tdcsample). The sampler uses two leaf cells: a sense-amplifier flip-flop (saff) and an inverting TSPC flip-flop (tspc_dff). Ports, phase convention and raw bit map follow the block interface, and the code is read by the logic's tdc_decode.

## Ring

Every ring node is a pseudo-NMOS inverter. A PMOS current source on the line pstarve charges the node, and an NMOS pull-down driven by the previous stage discharges it. Two weak cross-coupled NMOS devices per stage keep p and n apart, which the ring needs because its sixteen nodes form one loop with an even number of inversions. The rising edge is a constant-current ramp, so the step follows the source current almost in proportion and the trim covers the corners of the specification.

The line pstarve is made from ptdc. A unit stack of the ptdc contract feeds an NMOS diode, and a binary NMOS DAC mirrors that current into the PMOS diode of pstarve. The DAC has a fixed part of 23 fins and switched branches of 1, 2, 4, 8 and 16 fins, so the current runs from 0.59 to 1.38 of its mid-code value in steps of 2.6 % of mid-code. Each switch is an NMOS in series with its branch, scaled with it and driven by the trim bit in true polarity.

While en is low the reference branch is open, so the sources turn off, and a PMOS holds p0 high so that the ring restarts from an unequal state. The node p7 also drives the counter clock inverter in tdcsample, and every other ring node carries a dummy NMOS gate of the same area.

## Sampler

Start is OR(up, dn) and is accepted only on a rising edge while the sampler is armed. Stop is both, accepted while a start has been accepted or can still be accepted, so a stop that arrives together with its start is never lost. Each accepted event sets a latch (started, stopped), and the latch level is buffered into the clock of its bank. The sense amplifiers and TSPC samples therefore stay clocked and hold their result until the sampler clears.

A replica delay cell is an inverter followed by a pseudo-NMOS stage whose PMOS source sits on a replica of the ring bias (same DAC, same trim bits). Its rising edge is a constant-current ramp into an NMOS gate load, so it tracks the calibrated step, and its falling edge is fast, so the sampler clears quickly. The cells set the timing below, where E is the sampling instant of a bank.

| Event | Time |
|---|---|
| stop bank sample | 2 steps after the start bank would sample the same edge |
| sample B | E + 5 steps |
| sample C | E + 10 steps |
| done rises | E + about 20 steps (390 ps at tt, 480 ps after the stop edge) |
| done falls, clear starts | about 120 ps later |
| armed again | about 0.8 ns after the stop edge, once start is low |

The end of done clears both latches. The sampler re-arms only once start is low and the clear has ended, so a start that rises while the sampler is busy is ignored together with its stop (design review R11). At a reference period of 3.2 ns this drops every second conversion for errors above about 2.4 ns.

The ring cycle counter is a 4-bit synchronous counter of TSPC flip-flops clocked by an inverter on p7, so it steps on the rising edge of n7. Its next count comes from pass-gate XORs. Each TSPC flip-flop inverts, so the counter holds the complements of the count bits and the inverting sample flip-flops return the true count. The counter settles about 50 ps (2.5 steps) after the wrap at tt.

The sign is a SAFF clocked by dn that compares up with its own complement. Both inputs pass through inverters first (up after two, its complement after three), which delays up by about the aperture of the sense amplifier and centres the decision within 2 ps of equal edges at tt.

## Using the blocks in a deck

The sampler holds dynamic nodes and latches without a DC solution of their own, and the ngspice operating point fails on a deck that contains tdcsample. Start the transient with `uic`. Because `uic` also starts every supply at zero, give each node that a source drives (vdd, en, trim bits) and the nodes of the bias block an `.ic` value, or the bias capacitors kick ptdc above the supply. The bench takes the bias values from the operating point of its ring-only run. The first conversion after power-up can be wrong because the latches start in an arbitrary state, and the logic discards the first results after a restart.

The ports ref and cal are not connected inside tdcsample, because the calibration mode is not built. The start-up calibration uses UP and DN as in normal operation.

The ring runs about 2.5 % faster while no bank is clocked and 2.5 % slower while both are, because the sense-amplifier inputs load the ring nodes more once their tail is on. A conversion runs with the start bank clocked, so its step is about 3.5 % below the ring-only step at the same trim code.

## Testbench

The bench benches/tdc.py runs through `signoff sim` with the TDC cells and circuits/bias.sp, and it includes tdcsample from circuits/ when the cell list leaves it out. It first runs the ring alone with loads that stand in for the sampler, at trim codes 0, 8, 16, 24 and 31, and then at the three codes around the interpolated code for a step of 20 ps. The code whose step is nearest 20 ps is used for the conversions, as the start-up calibration would choose it. Two conversion transients follow, run in parallel: a sweep (every step from -3 to +3, then ±0.8, ±1.6, ±2.4 and 4.5 ns) and the R11 cases (2.5 to 3.2 ns in 100 ps steps, each followed by a start one reference period later). UP, DN and both come from PWL sources through 50 ohm with 20 ps edges, and both is the AND of UP and DN with the PFD reset 40 ps later. Every net between blocks carries 1 fF.

The raw word is read at each rising edge of done and decoded by build/logic/tdc_decode_cli. Each conversion belongs to the latest stop edge that lies between 0.3 and 0.9 ns before its done edge.

| Figure | Meaning |
|---|---|
| trim_code | chosen trim code |
| ring_step_ps | ring-only step at that code |
| ring_step_trim0_ps, ring_step_trim31_ps | ring-only step at the ends of the trim range |
| lsb_ps | inverse slope of d - 2 against the interval, both signs, from 3 steps to 3.2 ns |
| offset_steps | intercept of that line, the stop delay beyond its nominal 2 steps |
| range_ns | largest interval up to which every conversion lies within 2 steps of that line (unclamped d - 2) |
| sign_errors | conversions with the wrong sign, outside one step of zero |
| near_zero_max_steps | largest difference between the decoded error (e8 / 8) and interval / lsb, within 3.5 steps of zero |
| r11_errors | R11 cases whose first conversion is lost or off by more than 2 steps of its clamped value, or whose late start gives a wrong conversion |
| missing_conversions, extra_conversions | sweep intervals without exactly one conversion, and conversions that belong to no stop edge |
| power_uw | supply power of tdcring and tdcsample during the sweep |

A corner takes about 8 minutes of CPU in two parallel ngspice runs, above the aim of 3 minutes, because the TDC holds about 750 devices and the sweep covers about 60 ns. A run that stops on a time step failure is repeated once with a maximum step of 2 ps.

## Results

All figures are schematic and come from benches/tdc.py with circuits/bias.sp. The ring steps are measured on the ring alone, and every other figure on the conversions at the chosen trim code.

| Figure | tt | ss | ff |
|---|---|---|---|
| ring step at trim 0 (ps) | 32.35 | 34.92 | 25.02 |
| ring step at trim 31 (ps) | 16.72 | 19.33 | 12.92 |
| trim_code | 19 | 28 | 7 |
| ring_step_ps | 19.99 | 19.98 | 20.09 |
| lsb_ps (limit 16 to 24) | 19.38 | 19.41 | 19.16 |
| offset_steps | 0.73 | 0.70 | 0.35 |
| range_ns (limit 3.2 or more) | 4.5 | 4.5 | 4.5 |
| sign_errors | 0 | 0 | 0 |
| near_zero_max_steps | 0.13 | 0.94 | 1.00 |
| r11_errors | 0 | 0 | 0 |
| missing_conversions, extra_conversions | 0, 0 | 0, 0 | 0, 0 |
| power_uw | 449 | 375 | 508 |
| ngspice CPU (s) | 480 | 432 | 499 |

The range is the longest interval in the sweep, so the converter reaches at least 4.5 ns. The R11 cases clamp at 140 from 2.7 ns on, and every start that came one reference period later was ignored. At ss the trim has three codes of margin before the top code, and at ff seven codes before the bottom.

Near zero the decoded magnitude at tt and ss is 0 for equal edges and grows by one step for every 20 ps of interval, with the right sign from ±20 ps on. At ff equal edges decode as one step (d = 3). Within three steps of zero every decoded error stays within one step of the interval at all three corners.

## Crossings

The bench was also run once at the crossings of the specification's ranges, outside CI.

| Crossing | Result |
|---|---|
| fast and hot on low supply (ff, 0.665 V, 125 C) | passes: trim_code 1, lsb_ps 19.19, range_ns 4.5, sign_errors 0, near_zero_max_steps 1.0, r11_errors 0, power_uw 393 |
| slow and cold (ss, 0.665 V, -40 C) | fails: the ring runs at about 110 ps a step at trim 0 and 60 ps at trim 31, so the bench stops at its calibration |

At slow and cold the converter cannot be calibrated. The ring test with circuits/bias.sp gives 55 ps at trim 31 (schematic). The likely causes add up there: the bias delivers 6.8 uA instead of 10 uA into the ptdc unit stack, the NMOS thresholds are highest, so each node must rise further before the next pull-down wins, and the cross-coupled NMOS pair is strong against the weak sources, so each transition stalls until the complementary node falls. Pull-downs of nmos_slvt brought the step at trim 31 only to 50 ps (ring test, schematic). A stacked cross-coupled pair made the ring faster everywhere (17.2 ps at trim 19 at tt, 17.8 ps at trim 0 at fast and hot), so fast and hot would fall below 20 ps at the bottom code, and its operating point did not converge at slow and cold (ring test, schematic). The fast and hot crossing already needs trim code 1, so a fix must narrow the spread between the two crossings rather than shift the trim range. This case is listed as open.

## Device count

| Subcircuit | Devices |
|---|---|
| tdcring | 81 |
| tdcsample, own devices | 175 |
| saff (17 in tdcsample) | 14 |
| tspc_dff (28 in tdcsample) | 9 |
| tdcsample with leaf cells | 665 |
| tdcring and tdcsample | 746 |

The total is above the budget of about 650 devices. The largest parts are the 28 TSPC flip-flops (252 devices: 24 counter samples and the counter) and the 17 SAFFs (238 devices), which the interface fixes.

## Design failures

The first ring starved each stage with a PMOS and an NMOS device on local rails, with standard inverters between them. At 20 ps the inverters limited the edges, so the step changed only from 26.8 to 18.7 ps over the trim range, and at a fixed bias current the step moved by 1.6 times between ss and ff (ring test, schematic). The pseudo-NMOS stage with a current-source pull-up fixed both: the trim range became 32 to 17 ps at tt.

The first counter rippled through four TSPC stages, and its top bit settled 120 ps (six steps) after the wrap, beyond the five steps at which sample B is taken (first sampler test, tt, schematic). A synchronous counter with pass-gate XORs now settles about 50 ps after the wrap.

The first delay cells were three times too short, so sample B fell before the counter had settled and a 300 ps interval decoded as 29 steps (first sampler test, tt, schematic). The cell loads were resized to give 5 and 10 steps.

The first stop gate required the started latch, which sets about 55 ps after start. With equal UP and DN edges both was already falling by then, so the stop was lost, the next stop completed the conversion and a 20 ps interval decoded as 56 steps (tdc bench, tt, schematic). The stop is now accepted while started or armed is set.

The sign SAFF first compared up with a mid-supply divider. The input pair at half supply resolved so slowly that an up edge 30 ps after dn still won, and a -20 ps interval read as positive (tdc bench, tt, schematic). Comparing up with its complement, both delayed by inverters, moved the decision to within 2 ps of equal edges (arbiter test, tt, schematic).
