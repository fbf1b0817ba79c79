# TDC

The TDC is a free-running ring of eight pseudo-differential stages (tdcring) and a sampler with its own control (tdcsample). Two leaf cells are shared by the sampler: a sense-amplifier flip-flop (saff) and an inverting TSPC flip-flop (tspc_dff). The ports, the phase convention and the raw bit map are those of the block interface, and the decode is the logic's tdc_decode.

## Ring

Each ring node is a pseudo-NMOS inverter: a PMOS current source on the line pstarve charges the node and an NMOS pull-down driven by the previous stage discharges it. Two weak cross-coupled NMOS devices per stage keep p and n apart, which the ring needs because its sixteen nodes form one loop with an even number of inversions. Because the rising edge is a constant-current ramp, the step follows the source current almost in proportion, so the trim and the corners act on the step much more than in a ring with series starve devices. That ring was tried first and is described under design failures.

The line pstarve is made from ptdc: a unit stack of the ptdc contract feeds an NMOS diode, and a binary NMOS DAC mirrors it into the PMOS diode of pstarve. The DAC has a fixed part of 23 fins and switched branches of 1, 2, 4, 8 and 16 fins, so the current runs from 0.59 to 1.38 of its mid-code value in steps of 2.6 % of mid-code. Each switch is an NMOS in series with its branch, scaled with it, and driven by the trim bit in true polarity.

While en is low the reference branch is open, so the sources turn off, and a PMOS holds p0 high so that the ring restarts from an unequal state. The node p7 also drives the counter clock inverter in tdcsample, and every other ring node carries a dummy NMOS gate of the same area.

## Sampler

Start is OR(up, dn) and is accepted only on a rising edge while the sampler is armed. Stop is both, accepted only after an accepted start. Both events set latches (started, stopped), and each level is buffered into the clock of its bank, so the sense amplifiers and TSPC samples stay clocked and hold their result until the sampler clears. The stop bank clock passes one replica delay cell of two steps.

A replica delay cell is an inverter followed by a pseudo-NMOS stage whose PMOS source sits on a replica of the ring bias (same DAC, same trim bits). Its rising edge is a constant-current ramp into an NMOS gate load, so it tracks the calibrated step, and its falling edge is fast, so the sampler clears quickly. Cells give sample B at 5 steps and sample C at 10 steps after each bank's sampling instant, done about 350 ps after the stop sample and the end of done about 120 ps later. The end of done clears both latches. The sampler re-arms once start is low and the clear has ended, so a start that rises while the sampler is busy is ignored together with its stop.

The ring cycle counter is a 4-bit synchronous counter of TSPC flip-flops clocked by an inverter on p7, so it steps on the rising edge of n7. Each TSPC flip-flop inverts, so the counter keeps the complements of the count bits and the inverting sample flip-flops return the true count. The sign is a SAFF clocked by dn that compares up with a mid-supply divider.

## Using the blocks in a deck

The sampler holds dynamic nodes (TSPC stages, latches) that have no DC solution of their own, and the ngspice operating point fails on a deck that contains tdcsample. Start the transient with `uic` and give the bias its operating point with `.ic` (run the bias alone through `op` first). The first conversion after power-up can be wrong because the latches start in an arbitrary state, and the logic discards the first results after a restart.

## Device count

| Subcircuit | Devices |
|---|---|
| tdcring | 81 |
| tdcsample, own devices | 165 |
| saff (17 in tdcsample) | 14 |
| tspc_dff (28 in tdcsample) | 9 |
| tdcsample with leaf cells | 655 |
| tdcring and tdcsample | 736 |

The total is above the budget of about 650 devices. The largest parts are the 24 counter samples (216 devices) and the 17 SAFFs (238 devices), which the interface fixes.

## Figures

All figures are schematic, at tt (0.70 V, 25 C).

| Figure | Value | Made by |
|---|---|---|
| step at trim 16, bench current source of 10 uA | 20.4 ps | ring test, ring with replica loads |
| step at trim 0 and 31, same source | 31.4 ps, 16.2 ps | ring test |
| step at trim 16 with circuits/bias.sp | 21.1 ps | ring test |
| supply current of ring and sampler, idle | 0.62 mA | first sampler test |
| 300 ps interval, dn first | d = 17, mag = 15, sign 0 | first sampler test |

## Design failures

The first ring starved each stage with a PMOS and an NMOS device on local rails and standard inverters between them. At 20 ps the inverters limited the edges, so the step changed only from 26.8 to 18.7 ps over the trim range, and at a fixed bias current the step moved by 1.6 times between ss and ff. The pseudo-NMOS stage with a current-source pull-up fixed both: the trim range became 31 to 16 ps and the corners came within the trim range.

The first counter rippled through four TSPC stages, and its top bit settled 120 ps (six steps) after the ring wrapped, beyond the five steps at which sample B is taken. A synchronous counter with the next count from pass-gate XORs now settles about 50 ps after the wrap.

The first delay cells were three times too short, so sample B fell before the counter had settled and a 300 ps interval decoded as 29 steps. The cell loads were resized to give 5 and 10 steps.
