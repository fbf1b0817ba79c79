# lanclk

lanclk is a hybrid integer-N PLL for the fabric clock of a network-switch network on chip. It multiplies a 312.5 MHz reference by N = 8, 12 or 16 to 2.5, 3.75 or 5.0 GHz. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and −40 to 125 °C.

The proportional path is analog. The PFD's UP and DN pulses steer a trimmed current straight into the control node (vctl) of a current-controlled ring oscillator (ICO), so the in-band phase correction has no quantisation. The integral path is digital. A ring-delay-line TDC with a ring-cycle counter measures each UP/DN interval, and an accumulator in the logic drives a 10-bit current DAC into the same node. Because both paths inject current into one node, the oscillator gain per DAC step also sets the proportional gain.

```
 ref_in -> refbuf -+-> pfd --UP/DN--> prop (kp) -----------------------+
                   |    |                                              v
                   |    +--UP/DN/both--> tdcring + tdcsample --raw--> logic --> dac (10 b) --> vctl --> ico (band, irange) --> restore --> outbuf --> clk_out
                   |                          ^ tdc_trim                 |                                                    |
                   |   bias (pbias, nbias, pico, ptdc) ------------------+                                                    |
                   +-> clk_ref (logic clock)                                                                                  |
 fb <--------------------------------------------- divider  /2 -> 2/3 -> /2 -> /1|/2 <----------------------------------------+
```

## Results

Every figure below is schematic (hand-written SPICE on the ASAP7 models, estimated wire loads, no layout) and comes from `signoff run signoff/lanclk.toml`, the run that CI makes, unless the row says otherwise. The limits are the specification's. Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency over bands and DAC codes | at most 2.5 GHz | 1.24 | 0.84 | 1.75 | osc |
| Highest frequency over bands and DAC codes | at least 5.0 GHz | 10.67 | 7.62 | 14.10 | osc |
| Least overlap of adjacent bands | at least 15 % | 53.8 | 41.7 | 66.5 | osc |
| TDC step at the calibrated trim | 16 to 24 ps | 19.38 | 19.41 | 19.16 | tdc |
| TDC range | at least 3.2 ns | 4.5 (top of the sweep) | 4.5 | 4.5 | tdc |
| Divider, highest input frequency at N = 8, 12, 16 | at least 5.5 GHz | 18.2 (top of the sweep) | 18.2 | 18.2 | div |
| Bias start from a cold supply | starts | yes | yes | yes | biasstart |
| Bias settling after en | at most 100 ns | 20.2 ns | 29.8 ns | 14.7 ns | biasstart |
| Whole loop locks from a 200 ps error (lock_typical, lock_corners) | locked | 1 | 1 | no figure (time-step stall) | loop |
| Mean phase error in lock, no offset trim | at most 30 ps | 0.64 ps | 12.3 ps | no figure | loop |
| Analog supply power at 5.0 GHz, without the logic | (power row needs the logic) | 1.16 mW | 0.95 mW | no figure | loop |

The loop row (lock_typical) is held at tt only; lock_corners holds the same bench at every corner and is still open. The jitter, spur, duty-cycle, mismatch-offset, model, logic-flow and power rows are not built yet.

## Getting started

The project needs the tools of this machine's image: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, Verilator, Icarus Verilog, Yosys, Python 3 with NumPy, pytest and Matplotlib, and `signoff`. `signoff` is the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification's limits. Only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Set up and build everything (the Verilated logic for ngspice's d_cosim, the decoder and the RTL benches):

```
python3 -m pip install -r requirements.txt && make
```

Run the project's own tests and then the whole sign-off:

```
make test
```

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block, and the top level lanclk.sp |
| rtl/ | Synthesisable SystemVerilog of the logic, with the d_cosim shim and the decoder's command line |
| benches/ | ngspice decks and command benches run by `signoff` |
| scripts/ | Measurement scripts used by the benches, and the plot script |
| sim/ | Behavioural stand-ins and their runner, used while the loop was being closed; never in a signed-off deck |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts and the loop deck, RTL benches, test inputs in tests/cases/ |
| doc/ | Plan review, logic guide, design notes of each block |

## The loop bench

The loop bench (`benches/loop.py`, bench `loop`) runs the whole loop as transistors: every analog block of circuits/ under the top level circuits/lanclk.sp, with the RTL of rtl/ inside ngspice through d_cosim and Verilator. The only XSPICE elements are the bridges at the logic's boundary and the logic itself. The bench first finds the irange, band and DAC code nearest 5.0 GHz with short runs of the oscillator side, sets kp from the measured frequency step of the proportional path (so that it corrects a tenth of the phase error each reference cycle) and ki from the measured DAC step, and corrects the DAC code for the loading of the whole deck with a pre-run. It then settles the oscillator side at those codes, starts the whole deck from those node voltages, and places the first reference edge 200 ps ahead of the first feedback edge. The run lasts 44 reference cycles.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| locked | 1 when, over the last 16 reference cycles, every reference edge at the PFD has a feedback edge within 40 ps (two TDC steps), exactly one feedback edge falls in each reference period, and the feedback frequency counted over those cycles is within 0.1 % of the reference |
| phase_error_ps | magnitude of the mean phase error over those 16 cycles (phase_error_signed_ps keeps the sign; positive means the feedback is late) |
| analog_power_mw | mean supply power of the analog blocks over those 16 cycles, without the logic |
| initial_error_ps, settle_cycles, worst_error_ps | error at the first edge, first cycle from which every error stays within 40 ps, largest error in the window |
| sim_time_ns, steps_per_ns, cpu_minutes | simulated time, accepted time steps per ns and CPU time of the main run |

`power_mw` is not printed yet, because the logic's OpenSTA power is not part of it, so the power row stays pending.

In the sign-off run of 2026-12-20 at tt (schematic) the bench chose irange 4, band 9, DAC code 496 after the whole-deck correction of 31 codes, kp 14 and ki 7. The error was 185.8 ps at the first edge, stayed within 40 ps from cycle 18 on, and was 12.1 ps at most over the last 16 cycles. The DAC code rose from 496 to 499 and settled at 498, so the integral path moved the right way. The main run simulated 141.6 ns at 255 accepted time steps per ns in 30.7 CPU minutes (26.5 minutes in the clean-clone CI run of the same day, whose figures were otherwise the same). The whole CI run took about 37 minutes on 8 cores, 35 of them in `signoff run`. At ss the loop locked too (kp 21, 12.3 ps mean error). At ff the main run stopped at 21 ns on an ngspice time-step stall, which is on the pending list.

![Lock transient at tt](doc/lock_transient.png)

`scripts/plot_lock.py` draws the lock transient from the per-cycle record that the bench leaves in its run folder (`make plots` after a sign-off run). doc/lock_transient.png was made that way from the run named in its title.

## Design notes

Each block's design, figures and design failures are in doc/design_notes/. The plan review, with the test or run that covers each finding, is doc/design_review.rst. The logic and its d_cosim interface are described in doc/logic.md.
