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

Every figure below comes from the clean-clone CI run of commit f306c49 on 2026-12-21 (`bash .ci/run` with an empty HOME, `signoff run signoff/lanclk.toml` whole, 8 cores), which ended SIGNOFF OPEN with every failing item on the pending list. The Kind column says whether a row is judged on the schematic (hand-written SPICE on the ASAP7 models, estimated wire loads, no layout), on the model (real-number blocks fitted at that corner around the RTL) or on the RTL alone. The limits are the specification's; tdc_step_slow_cold and the rows below it are the project's own. Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints. "no figure" means the bench is not built or printed nothing at that corner.

| Row | Limit | tt | ss | ff | Bench | Kind |
|---|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 1.25922 | 0.867024 | 1.76156 | osc | schematic |
| range_high | at least 5.0 GHz | 11.0023 | 7.76548 | 14.4051 | osc | schematic |
| band_overlap | at least 15 % | 54.8385 | 39.1012 | 64.6431 | osc | schematic |
| duty_low | at least 45 % | no figure | no figure | no figure | duty | schematic |
| duty_high | at most 55 % | no figure | no figure | no figure | duty | schematic |
| tdc_step | at least 16 and at most 24 ps | 20.569 | 20.218 | 20.505 | tdc | schematic |
| tdc_range | at least 3.2 ns | 3.6 | 3.6 | 3.6 | tdc | schematic |
| divider_speed | at least 5.5 GHz | 18.1818 | 18.1818 | 18.1818 | div | schematic |
| jitter | at most 5 ps |  | no figure |  | noise | model |
| jitter_stretch | at most 4 ps (stretch) |  | no figure |  | noise | model |
| ref_spur | at most -32 dBc | no figure | no figure | no figure | spur | schematic |
| bandwidth_n8 | at least 4 and at most 8 MHz | 5.817 | 6.416 | 6.062 | model | model |
| bandwidth_n12 | at least 4 and at most 8 MHz | 5.985 | 6.031 | 5.524 | model | model |
| bandwidth_n16 | at least 4 and at most 8 MHz | 5.731 | 5.561 | 6.132 | model | model |
| peaking_n8 | at most 1.5 dB | 0.669 | 0.7143 | 0.7796 | model | model |
| peaking_n12 | at most 1.5 dB | 0.6012 | 0.7104 | 0.6697 | model | model |
| peaking_n16 | at most 1.5 dB | 0.7191 | 0.5225 | 0.7577 | model | model |
| lock_time_n8 | at most 3 us | 2.24 | 2.221 | 1.923 | model | model |
| lock_time_n12 | at most 3 us | 1.459 | 2.243 | 2.435 | model | model |
| lock_time_n16 | at most 3 us | 2.167 | 2.339 | 1.994 | model | model |
| bringup | at most 0 | no figure | no figure | no figure | model | model |
| model_agreement | at most 20 % | 2.517 | 3.559 | 2.05 | step | model and schematic |
| lock_typical | at least 1 | 1.0 |  |  | loop | schematic |
| lock_corners | at least 1 | 1.0 | 1.0 | 1.0 | loop | schematic |
| static_phase_error | at most 30 ps | 5.6 | 12.46 | 9.8 | loop | schematic |
| static_phase_error_mismatch | at most 30 ps | no figure | no figure | no figure | offset | schematic |
| power | at most 30 mW | no figure |  |  | loop | schematic and synthesised logic |
| power_stretch | at most 20 mW (stretch) | no figure |  |  | loop | schematic and synthesised logic |
| logic_bench | at most 0 | 0.0 |  |  | logic | RTL |
| logic_reset | at most 0 | 0.0 |  |  | reset | RTL |
| logic_setup_slow | at least 0 ns | no figure |  |  | flow | layout |
| logic_hold_slow | at least 0 ns | no figure |  |  | flow | layout |
| logic_setup_fast | at least 0 ns | no figure |  |  | flow | layout |
| logic_hold_fast | at least 0 ns | no figure |  |  | flow | layout |
| logic_unconstrained | at most 0 | no figure |  |  | flow | layout |
| logic_route | at most 0 | no figure |  |  | flow | layout |
| tdc_step_slow_cold | at least 16 and at most 24 ps |  | 20.441 (at -40 C) |  | tdc | schematic |
| tdc_step_fast_hot_low | at least 16 and at most 24 ps |  |  | 20.218 (at 0.665 V, 125 C) | tdc | schematic |
| band_hop_step | at most 920 codes | 328.137 | 561.236 | 286.57 | osc | schematic |
| dac_carry_monotonic | at least 0 LSB | 2.12937 | 1.68679 | 2.46042 | osc | schematic |
| bias_start | at least 1 | 1.0 | 1.0 | 1.0 | biasstart | schematic |
| bias_settle | at most 100 ns | 20.5297 | 29.8857 | 15.3223 | biasstart | schematic |

Every row whose bench is built was met at every corner in that run, and the transistor loop reached and held lock from a 200 ps phase error at tt, ss and ff. The stretch rows (jitter_stretch, power_stretch) gate nothing. The whole CI run took 75 minutes wall on 8 cores (05:46 to 07:01), of which `signoff run` took 68.3 minutes; the loop and step benches, about 49 to 56 minutes wall each, set that time.

## The step bench and model agreement

step_error_pct is the largest per-cycle difference between the model's and the transistors' phase-error trajectories over the 13 reference cycles that start with a 100 ps reference phase step, as a percentage of 100 ps. Each trajectory is measured from its own mean over the three cycles before the step, so a static phase offset of either loop does not count. The step bench (`python3 benches/model.py step`) fits the model at its corner, starts the whole transistor loop near lock at N = 16, runs three cycles, delays every later reference edge by 100 ps and runs 13 cycles more. It runs the same start a second time without the step, and the transistors' step response is the first run less the second, so that the few DAC codes by which the start misses lock do not count as response. It prints the DAC code's movement beside the phase error (step_dac_move_transistors and step_dac_move_model), because the 100 ps step mostly tests the proportional path. `make plots` draws doc/step_response.png from the tt run.

| Corner | step_error_pct | DAC move, model | DAC move, transistors | Worst cycle after the step |
|---|---|---|---|---|
| tt | 2.52 % | -2 | -1.00 | 0 |
| ss | 3.56 % | -2 | -1.00 | 12 |
| ff | 2.05 % | -1 | -1.00 | 0 |

These come from the CI run above (model and schematic).

![Step response at tt](doc/step_response.png)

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
| osc | deck | bias, ico, dac, prop, restore, divider, outbuf | range, overlap, DAC span, DAC carry step, 5 GHz code cold and hot with codes held, band step in codes, pushing | 6.5 to 6.9 minutes wall (CI run above; the deck prints no CPU time) |
| tdc | command | bias, tdcring, tdcsample | step, range, calibrated range and trim, cal_steps, steps around zero, 2.5 to 3.2 ns | 5.8, 5.3, 10.2 (tt, ss, ff; ngspice only) |
| div | deck | divider | highest frequency at N = 8, 12, 16, count tap | 1.2 to 1.9 (crossings) |
| biasstart | deck | bias | start from a cold supply, settling | 0.2 |
| model | command | every block | bandwidth, peaking, lock time, codes per N, fit errors, equation check | 11.1, 10.6, 12.9 (tt, ss, ff) |
| step | command | every block | step_error_pct, DAC movement | 51.7, 48.7, 55.1 (tt, ss, ff) |
| loop | command | every block | locked, phase error, power, TDC code | 50.8, 48.6, 54.1 (tt, ss, ff); main run 40.0, 38.2, 42.8 |
| logic | command, no corners | RTL around the model | failures, lock times, detection times | 2.5 |
| reset | command, no corners | RTL in Icarus | unknown outputs after reset | under 0.1 |

The CPU minutes are from the CI run above, on a machine running every bench at once, except where a design note is named. The loop and step benches are over their budgets (40 CPU minutes a bench, 30 for the main run), which is on the pending list.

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

The loop bench (`benches/loop.py` on `scripts/loopdeck.py`, bench `loop`) runs the whole loop as transistors: every analog block of circuits/ under the top level circuits/lanclk.sp, with the RTL of rtl/ inside ngspice through d_cosim and Verilator in manual mode (the straps give the register values). The only XSPICE elements are the bridges at the logic's boundary and the logic itself. The bench finds the irange, band and DAC code nearest 5.0 GHz with short runs of the oscillator side, sets kp from the measured step of the proportional path (a tenth of the phase error corrected each reference cycle), calibrates the TDC's range and trim at its corner with ring-only runs (the code nearest 20 ps) and sets ki from the measured DAC and TDC steps. It corrects the DAC code for the whole deck with up to three pre-runs in which the PFD's enable is held low, so that each measures the whole deck's own free-running frequency, starts the whole deck from the settled oscillator side with pico corrected for the kick of the uic start, and places the first reference edge about 200 ps ahead of the first feedback edge. The run lasts 44 reference edges. The loop deck puts a 0.1 fF shunt capacitor on every circuit node (ngspice's cshunt option), because without it the ff deck stopped on "Timestep too small" at the sampler's clock edges, and with 0.05 fF it stopped at 28.06 ns (loop design notes).

| Figure | Meaning |
|---|---|
| locked | 1 when, over the last 16 reference cycles, every reference edge at the PFD has a feedback edge within 40 ps (two TDC steps), exactly one feedback edge falls in each reference period, and the feedback frequency counted over those cycles is within 0.1 % of the reference |
| phase_error_ps | magnitude of the mean phase error over those 16 cycles (phase_error_signed_ps keeps the sign; positive means the feedback is late) |
| analog_power_mw | mean supply power of the analog blocks over those 16 cycles, without the logic |
| tdc_range, tdc_trim, tdc_step_ps | TDC code the bench calibrated and the ring step it measured there |
| initial_error_ps, settle_cycles, worst_error_ps | error at the first edge, first cycle from which every error stays within 40 ps, largest error in the window |
| sim_time_ns, steps_per_ns, cpu_minutes, bench_cpu_minutes | simulated time, accepted time steps per ns, CPU time of the main run and of the whole bench |

`power_mw` is not printed yet, because the logic's OpenSTA power is not part of it, so the power row stays pending.

In the CI run above the bench chose kp 14, 20 and 6, ki 7, 9 and 6 and TDC range 1, 2 and 1 at tt, ss and ff; every corner locked, with mean errors of 5.60, 12.46 and 9.80 ps over the last 16 cycles (worst 8.95, 25.21 and 12.01 ps), settled within 40 ps from cycles 16, 22 and 13, and the integral path moved the DAC by one to three codes. The plot below is the tt run.

![Lock transient at tt](doc/lock_transient.png)

## Design notes

Each block's design, figures and design failures are in doc/design_notes/. The plan reviews, with the test or run that covers each finding, are in doc/design_review.rst. The logic, its register map and its d_cosim interface are described in doc/logic.md, and the model, its fits and its equations in doc/model.md.
