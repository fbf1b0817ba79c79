# lanclk

lanclk is a hybrid integer-N PLL for the fabric clock of a network-switch network on chip. It multiplies a 312.5 MHz reference by N = 8, 12 or 16 to 2.5, 3.75 or 5.0 GHz. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and −40 to 125 °C.

The proportional path is analog. The PFD's UP and DN pulses steer a trimmed current straight into the control node (vctl) of a current-controlled ring oscillator (ICO), so the in-band phase correction has no quantisation. The integral path is digital. A ring-delay-line TDC with a ring-cycle counter measures each UP/DN interval, and an accumulator in the logic drives a 10-bit current DAC into the same node. Because both paths inject current into one node, the logic's gain trim measures the proportional step itself (force_up through the PFD) and sets the integral gain from the measured DAC and TDC steps. The logic starts the PLL by itself: it waits for the bias, calibrates the TDC against the reference, searches irange and band with a counter on the divider's first /2 output, trims the gains, acquires and flags lock, and then follows drift by band hops.

```
 ref_in -> refbuf -+-> pfd (en, force_up) --UP/DN--> prop (kp) ------------------------+
                   |    |                                                              v
                   |    +--UP/DN/both--> tdcring + tdcsample (range, trim, cal) --raw--> logic --> dac (10 b) --> vctl --> ico (band, irange) --> restore --> outbuf (clk_en) --> clk_out
                   |                                                                ^  |                                                          |
                   |   bias (pbias, nbias, pico, ptdc)                               |  +-- APB registers, status, error codes                     |
                   +-> clk_ref (logic clock) --------------------------------------+                                                             |
 fb, count <--------------------------------------- divider  /2 -> 2/3 -> /2 -> /1|/2 <------------------------------------------------------------+
```

## Results

@@RESULTS@@

## The step bench and model agreement

step_error_pct is the largest per-cycle difference between the model's and the transistors' phase-error trajectories over the 13 reference cycles that start with a 100 ps reference phase step, as a percentage of 100 ps. Each trajectory is measured from its own mean over the three cycles before the step, so a static phase offset of either loop does not count. The step bench (`python3 benches/model.py step`) fits the model at its corner, starts the whole transistor loop near lock at N = 16, runs three cycles, delays every later reference edge by 100 ps and runs 13 cycles more. It runs the same start a second time without the step, and the transistors' step response is the first run less the second, so that the few DAC codes by which the start misses lock do not count as response. It prints the DAC code's movement beside the phase error (dac_move_transistor and dac_move_model), because the 100 ps step mostly tests the proportional path. `make plots` draws doc/step_response.png from the tt run.

@@STEP@@

## Getting started

The project needs the tools of this machine's image: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, Verilator, Icarus Verilog, Yosys, Python 3 with NumPy, pytest and Matplotlib, and `signoff`. `signoff` is the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification's limits. Only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Set up and build everything (the Verilated logic for ngspice's d_cosim and the decoder's command line):

```
python3 -m pip install -r requirements.txt && make
```

Run the project's own tests and then the whole sign-off:

```
make test
```

CI runs `.ci/run`, which installs what it uses and calls `make test`. While you work, `signoff sim signoff/lanclk.toml BENCH --corner tt --out build/NAME` runs one bench at one corner in a folder of its own.

Three make targets run outside CI and record their results: `make crossings` runs the block benches at slow and cold, at fast and hot on low supply and with the passives against the transistors, and writes doc/crossings.md. `make model-params` fits the model at tt, ss and ff and writes the parameter files that the logic bench reads (tests/cases/model_params_*.args, generated). `make plots` draws the lock transient and the step response from a sign-off run.

## Benches

| Bench | Kind | Blocks | Prints | CPU minutes a corner |
|---|---|---|---|---|
@@BENCHES@@

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block, and the top level lanclk.sp |
| rtl/ | Synthesisable SystemVerilog of the logic, with the d_cosim wrapper and shim and the decoder's command line |
| model/ | Real-number SystemVerilog models of the blocks, their fits and the loop equations |
| benches/ | ngspice decks and command benches run by `signoff` |
| scripts/ | The bench library, the transistor loop deck and the measurement scripts |
| sim/ | Behavioural stand-ins and their runner, used while the loop was being closed; never in a signed-off deck |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, RTL benches, test inputs in tests/cases/ |
| doc/ | Logic and model guides, plan review, crossings, design notes of each block |

## The loop bench

The loop bench (`benches/loop.py` on `scripts/loopdeck.py`, bench `loop`) runs the whole loop as transistors: every analog block of circuits/ under the top level circuits/lanclk.sp, with the RTL of rtl/ inside ngspice through d_cosim and Verilator in manual mode (the straps give the register values). The only XSPICE elements are the bridges at the logic's boundary and the logic itself. The bench finds the irange, band and DAC code nearest 5.0 GHz with short runs of the oscillator side, sets kp from the measured step of the proportional path (a tenth of the phase error corrected each reference cycle), calibrates the TDC's range and trim at its corner with ring-only runs (the code nearest 20 ps) and sets ki from the measured DAC and TDC steps. It corrects the DAC code for the whole deck with two pre-runs, starts the whole deck from the settled oscillator side and places the first reference edge about 200 ps ahead of the first feedback edge. The run lasts 44 reference edges. The loop deck puts a 0.1 fF shunt capacitor on every circuit node (ngspice's cshunt option), because without it the ff deck stopped on "Timestep too small" at the sampler's stop-bank clock edge, and with 0.05 fF it stopped at 50.6 ns.

| Figure | Meaning |
|---|---|
| locked | 1 when, over the last 16 reference cycles, every reference edge at the PFD has a feedback edge within 40 ps (two TDC steps), exactly one feedback edge falls in each reference period, and the feedback frequency counted over those cycles is within 0.1 % of the reference |
| phase_error_ps | magnitude of the mean phase error over those 16 cycles (phase_error_signed_ps keeps the sign; positive means the feedback is late) |
| analog_power_mw | mean supply power of the analog blocks over those 16 cycles, without the logic |
| tdc_range, tdc_trim, tdc_step_ps | TDC code the bench calibrated and the ring step it measured there |
| initial_error_ps, settle_cycles, worst_error_ps | error at the first edge, first cycle from which every error stays within 40 ps, largest error in the window |
| sim_time_ns, steps_per_ns, cpu_minutes, bench_cpu_minutes | simulated time, accepted time steps per ns, CPU time of the main run and of the whole bench |

`power_mw` is not printed yet, because the logic's OpenSTA power is not part of it, so the power row stays pending.

@@LOOP@@

![Lock transient at tt](doc/lock_transient.png)

## Design notes

Each block's design, figures and design failures are in doc/design_notes/. The plan reviews, with the test or run that covers each finding, are in doc/design_review.rst. The logic, its register map and its d_cosim interface are described in doc/logic.md, and the model, its fits and its equations in doc/model.md.
