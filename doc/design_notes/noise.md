# Phase noise

The noise bench (benches/noise.py) estimates the integrated jitter of the locked loop at 5.0 GHz from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is a model estimate built from short transients of the oscillator side, one transient of charge kicks for the impulse sensitivity function (ISF), a transient of the PFD and one of the clock path, and .noise at held operating points. scripts/noise_budget.py then shapes each source with the per-cycle loop transfer of the model and integrates it. The bench runs at tt, ss and ff in CI.

## Method

You run the bench with `signoff sim signoff/lanclk.toml noise --corner ss`. It takes the following steps, one single-threaded ngspice run at a time.

1. The bias operating point is solved alone, and its node voltages start every later run.
2. Runs of 2 ns of bias, ICO, DAC, proportional path and restorer search irange, band and DAC code for 5.0 GHz, the way the loop bench does. The frequency is read from the op0 crossings after 0.8 ns, at a 2 ps maximum step. Each run starts from the operating point with the bias nodes, vctl and the ring nodes held (the ring mid-wave, every pair apart), so the DAC, ICO and prop nodes start settled. The code is corrected with the local slope until it lies within half a DAC step. The runs at the final code and 128 codes above it give the DAC step and Kico (frequency over DAC current, read through a 0 V meter).
3. Operating points of prop alone, with vctl held at its 5.0 GHz level, give the UP and DN currents at every kp (64 points, under 0.1 CPU minutes). The trimmed kp is the one whose UP step Kico x Ip lies nearest 0.10 f_out, as prop_trim sets it.
4. A PFD transient with ref and fb rising together through 50 ohm gives the width of the UP and DN reset pulses, which sets how long the proportional path's source and sink are connected to vctl in lock. The same run records every PFD node for the edge noise.
5. The ISF transient holds two identical copies of the oscillator side in one deck, started from the operating point as in step 2. After 1 ns, copy A takes 20 kicks of 0.5 fC (2 ps current pulses from an independent source into op0), each early in a window of five cycles, then two kicks of 1.0 fC for linearity and one of 2 fC into vctl in a window of eight cycles. Copy B is never kicked. The phase shift of each kick is the change of the A-B edge difference from the last cycle and a half before the kick to the last cycle and a half of its window, at least 2.5 cycles after the kick, so that the ring and vctl have settled and the slow drift of both copies cancels. Kick phases step by the golden ratio of a cycle. The linearity figure is the double kick's Gamma over the swept Gamma at the same phase, taken where the sweep is larger. The maximum step is 1.5 ps (133 steps a cycle).
6. .noise runs with the ring nodes and vctl held by voltage sources at 16 instants of one settled cycle, five points a decade from 10 kHz to 10 GHz. At each instant the current noise into op0 is split by device. The ring and latch pmos of op0 return through vctl and take Gamma(x) minus the vctl sensitivity. Every other device at op0 returns through vss and takes Gamma(x). The same deck then gives the current noise into vctl with prop idle and with UP and DN both on, split into the ICO's pico-controlled sources, the pico filter resistor, the rest of the bias, the DAC and prop.
7. The restorer and the output buffer run for two and a half cycles, driven by copy B's op0 and on0 from the ISF run. clk carries the output buffer, an inverter replica of the divider input and 1 fF of wire, and clk_out carries 20 fF.
8. .noise at the switching node of every stage of the UP, DN, restorer and output-buffer edges, with the block held at the instant that node crosses half supply (Edge noise below).
9. The budget converts each source to phase noise at the output and shapes it in the loop.

The pico filter's resistors are found in the bias netlist as the chain of resistors from the pico port up to the first device node, so the split follows the bias block as drawn. The bench stops when it finds none. The noise decks use the default sparse solver, because KLU breaks .noise.

## Conversion to phase noise

Noise into vctl modulates the frequency through Kico, so its one-sided phase PSD is S_phi(f) = Kico^2 S_i(f) / f^2. The vctl pole (above 100 MHz by design) is left out. The proportional path's noise is weighted by its duty in lock, the mean pulse width over the reference period.

Noise of the ring devices is converted through the ISF (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators"), with the cyclostationary noise of each device group taken at the held instants. Noise near baseband, flicker included, converts through the cycle mean of Gamma(x) sqrt(S_i(x, f)). White noise near the harmonics adds the rest of the cycle mean of Gamma(x)^2 S_i(x), where the white level is the PSD at the top of the sweep (10 GHz). The eight ring nodes are taken as equal and independent, so the sum over nodes is eight times op0. The restorer loads op0 and on0 only, which this assumption ignores.

The budget uses S_phi as the one-sided phase PSD and L(f) = S_phi / 2 as the single-sideband phase noise, so the rms jitter is sqrt(2 x integral of L(f) df) / (2 pi f_out), integrated from 10 kHz to 100 MHz. The tests check the convention against a 1/f^2 and a flat spectrum of known jitter.

## Edge noise

An edge's timing jitter is the noise voltage at its switching node divided by the slew there. For each stage, every node of the block is held at its voltage at the instant the stage's node crosses half supply in the transient of step 4 or 7. The nodes channel-connected to the switching node (through device channels, stack nodes and pass gates included) are held through a 1 MH inductor alone, which fixes their operating point and leaves them free from 10 kHz up. Every other node is held through 1 mohm, so only the stage's own devices reach the node. The noise voltage of the block's devices at the switching node, integrated over 10 kHz to 1 THz with the 1/f^2 tail above, gives the rms noise voltage, and the slew is that of the transient at the crossing.

| Edge | Stages (node, direction) | Sampled at | Transfer to the output |
|---|---|---|---|
| UP | upn falling (with upd through the pass gate), up rising | f_ref | H, like reference jitter |
| DN | dnn falling (with dnd), dn rising | f_ref | H, like reference jitter |
| Restorer | xa falling, clk rising | f_out | 1 - H, because clk also clocks the divider |
| Output buffer | mid falling (with its stack node), clk_out rising into 20 fF | f_out | none, after the loop |

Each edge samples the node's noise once a cycle. The timing errors of successive edges are therefore a sampled sequence, whose one-sided PSD is the sum of S_v(|f - k f_s|) over every k, divided by the slew squared. White noise up to the node's pole folds into a flat floor of 2 sigma_t^2 / f_s, and flicker below f_s / 2 keeps its level. The UP and DN edges add independently. Their timing error enters like reference jitter, so at the output it is (2 pi f_out)^2 S_t, which is N^2 times the phase at the reference, low-passed by the loop. The stages of one edge are taken as independent.

A held operating point gives the node the whole noise bandwidth of its own impedance, which a fast edge does not dwell long enough to see, so the estimate is high rather than low.

## Loop shaping

| Source | Enters | Transfer to the output |
|---|---|---|
| Ring devices, ICO current sources, pico filter resistor, bias core and mirrors, DAC, prop current | vctl or a ring node | 1 - H |
| Restorer edges | clk, which also clocks the divider | 1 - H |
| PFD edges (UP and DN) | the phase detector | H |
| Output buffer edges | clk_out | 1 |
| TDC quantisation (20 ps, uniform, variance step^2 / 12 per cycle) | integral path only | integral branch over 1 + L |
| Reference, reference buffer and divider | none | taken as ideal |

H is closed_loop of the per-cycle loop equations, with alpha from the trimmed kp's mean UP and DN step and beta from ki, the DAC step and a 20 ps TDC step, as the model's loop_gains computes them. ki is the code the logic would set for beta = 1.1e-3 from the same DAC step and TDC step. The TDC step is taken at its calibrated 20 ps, not measured in this bench.

## Noise parameters of the PDK

The ASAP7 cards leave their noise section empty. Every BSIM-CMG noise parameter is therefore at its default: FNOIMOD 0 and TNOIMOD 0, NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1.0, EM 4.1e7, NTNOI 1.0, LINTNOI 0. With these defaults a 24-fin slvt device near the ring's bias shows a flicker corner of a few MHz in a single-device .noise run at tt. The flicker share of the estimate rests on these defaults, not on measured silicon.

## Not included

- The reference, the reference buffer and the divider are ideal. Their edges would enter like the PFD's.
- Only the rising UP and DN edges are counted. The reset edge moves UP and DN together and cancels except for the UP and DN current mismatch, and the upb and dnb paths are not counted separately.
- The PFD's noise deck loads UP and DN with prop and 1 fF of wire, without the TDC sampler's inputs.
- In the clock transient the ring waveforms come from a source, so the restorer's kickback on the ring is missing. The restorer's xb side is held while xa switches.
- The TDC's in-step sign weighting is not modelled; quantisation is a uniform 20 ps step.
- The proportional path is converted with the small-signal Kico, although its step is 10% of f_out.

## Results

| Figure | ss | tt | ff |
|---|---|---|---|
| jitter_ps (10 kHz to 100 MHz) | 3.10 | 4.51 | 7.82 |
| ring devices, ps | 2.23 | 1.81 | 2.35 |
| ICO current sources, ps | 0.75 | 0.90 | 1.30 |
| bias, ps (filter resistor, core and mirrors) | 1.62 (1.45, 0.72) | 3.71 (3.05, 2.11) | 7.00 (5.39, 4.48) |
| DAC, ps | 1.10 | 1.50 | 2.17 |
| proportional path, ps | 0.19 | 0.10 | 0.12 |
| TDC quantisation, ps | 0.42 | 0.44 | 0.45 |
| PFD edges, ps | 0.135 | 0.082 | 0.053 |
| restorer edges, ps | 0.053 | 0.043 | 0.059 |
| output buffer edges, ps | 0.044 | 0.025 | 0.015 |
| shares: ICO, bias and DAC, TDC, prop, PFD edges, clock edges | 57.7, 39.9, 1.8, 0.4, 0.19, 0.05 % | 20.2, 78.7, 1.0, 0.05, 0.03, 0.01 % | 11.8, 87.8, 0.3, 0.03, 0.005, 0.006 % |
| shares of the filter resistor and the bias core | 21.9, 5.4 % | 45.8, 21.8 % | 47.4, 32.8 % |
| rms timing of each edge: UP, DN, restorer, output buffer, fs | 383, 379, 258, 200 | 235, 245, 210, 115 | 159, 156, 288, 67 |
| 5.0 GHz point: irange, band, DAC | 7, 10, 700 | 4, 8, 615 | 1, 10, 602 |
| Kico, MHz/uA | 7.83 | 9.34 | 16.39 |
| ISF rms, rad/fC; linearity (double over single) | 0.0520; 1.063 | 0.0480; 0.989 | 0.0800; 0.965 |
| trimmed kp, alpha | 30, 0.109 | 15, 0.099 | 6, 0.095 |
| closed-loop -3 dB, MHz | 6.28 | 5.74 | 5.57 |
| CPU minutes, ngspice (whole bench) | 4.23 (4.70) | 4.25 (4.69) | 4.26 (4.68) |

All figures are model estimates from schematic simulations, one `signoff sim signoff/lanclk.toml noise --corner C -j 1` run a corner on commit e3a9e89 of the bench (runs new_ss, new_tt and new_ff), on a quiet machine running at most two benches at once. The specification's limit of 5 ps at ss is met, and so is the 4 ps stretch. At tt the estimate meets the project's 5 ps row and misses the stretch. At ff it is 7.8 ps, over 5 ps, and the pending list carries it.

At ss the ring devices hold the largest share, most of it through the ring pmos, whose noise current leaves vctl and so takes the vctl sensitivity as well as the ring node's. The bias comes next. Its noise passes the 500 kohm, 2 pF pico filter, whose pole sits near 160 kHz, so the loop suppresses it strongly but not fully. The filter resistor's own thermal noise is the larger part at every corner, but the core and its mirrors give 2.1 ps at tt and 4.5 ps at ff, because their noise reaches pico through the same filter. A filter with a larger R C^2 lowers both, the resistor's share as 1 / (R C^2) and the core's as 1 / (R C)^2 above the pole. The edges add little. The PFD's rms timing of 160 to 380 fs an edge gives an in-band floor near -120 dBc/Hz at ss, but the loop passes it only up to its bandwidth, and the clock edges sit far below the oscillator's noise.

The picture below is generated by scripts/plot_noise.py (`make plots`) from the phase_noise.csv of the three runs above. It shows each corner's closed-loop total and the sources at ss. The bench writes the same table, and noise_sources.csv with every source's spectrum before the loop and the loop parameters, into its run folder at every corner.

![Closed-loop phase noise by corner, with the sources at ss](../phase_noise.png)

## Run time

The bench took 15 to 21 CPU minutes a corner in CI with every bench running at once. The profile below is from runs on commit fd8e8b3 (before) and e3a9e89 (after) on the same circuits, on a quiet machine running at most two benches at once.

| Step (ss, ngspice CPU minutes) | Before | After |
|---|---|---|
| frequency search (short runs) | 0.80 | 1.00 |
| runs of 4.5 ns at 1 ps for the final code and Kico | 1.38 | none |
| prop operating points, PFD transient | 0.28 | 0.23 |
| ISF transient | 4.87 | 2.67 |
| .noise at 16 instants and at vctl | 0.32 | 0.32 |
| clock transient and edge .noise | none | 0.02 |
| whole bench, ngspice | 7.64 | 4.23 |

| Corner | jitter_ps before | jitter_ps after | Change | CPU minutes before | CPU minutes after |
|---|---|---|---|---|---|
| ss | 3.116 | 3.099 | -0.6 % | 7.64 | 4.23 |
| tt | 4.597 | 4.506 | -2.0 % | 7.54 | 4.25 |
| ff | 8.541 | 7.825 | -8.4 % | 7.84 | 4.26 |

At ss the estimate moved by 0.6 %. At tt the new search lands 33 codes lower (615 against 648) and at ff in band 10 rather than band 11, because the old runs, started with uic, had not settled. Band 10 at ff has a Kico of 16.4 MHz/uA against 18.1, and the vctl sources scale with Kico squared. The step changes were checked one at a time at ss on the same search point: a 1.5 ps step against 1 ps moved the jitter by +0.08 % and the ISF rms by +0.4 %, and windows of four cycles against five moved it by +0.2 %. Five cycles keep the read at least 2.5 cycles after the kick, as the old windows did, because the ring takes two to three cycles to settle after a kick.

## Failures met while building

- Frequency runs of 2.4 ns read up to 1.2% fast, because vctl was still settling from the start-up conditions. The final code was then corrected with two 4.5 ns runs at a 1 ps step. Those runs, started with uic, still had not settled either: at ss the 4.5 ns run read 5.0067 GHz where the same code settles at 4.999 GHz, and at tt the final code sat about 0.6 % high. The internal nodes of the DAC and the ICO sources start at zero under uic. Every run now starts from the operating point with the ring nodes held, settles within 0.7 ns, and the long runs are gone.
- The proportional operating points first read with the wrong sign, which picked kp 0. The UP current is the current into the held vctl source, above the idle current.
- The first ISF run stepped the kick phase by 1/24 of the searched period while the ring ran 0.3% slower. The windows slipped by 0.02 cycles each and the sweep covered only half the cycle. Its linearity pair also landed near a zero of Gamma, where the ratio (0.68) meant nothing. Golden-ratio phases and the comparison against the sweep replaced both.
- With four-cycle windows and each kick a cycle into its window, a kick landed just after the edge that opened its window and had no crossing before it, and the run stopped. Kicks now sit early in their window and read their reference from the last cycle and a half of the window before.
- At ff one of the 64 prop operating points (UP at kp 17) did not converge, with the bias core's nodes going to NaN, and ngspice reported it as a time step too small. The bench now leaves such codes out of the trim and stops only if more than four fail.
- At ff the PFD transient finds no operating point (every node NaN at -40 C), because the flip-flops and the reset loop leave no unique DC solution. The bench retries that run with uic from the bias point, and the edge instants come from its second cycle.
- At ss the first search point (irange 4, band 8) runs near 3.3 GHz, which leaves few crossings in a short run. Two periods suffice.
- In the first deck of the restorer's latch node, the noise of the node held only through its inductor had not fallen far enough by 1 THz to integrate within the sweep (1.5 % of the noise lay above it). The 1/f^2 tail above the sweep is now added, and the bench stops if the spectrum falls slower than 1/f^1.5 over its top decade or if the tail exceeds a tenth of the total.
