# Phase noise

The noise bench (benches/noise.py) estimates the integrated jitter of the locked loop at 5.0 GHz from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is a model estimate built from three kinds of simulation: short transients of the oscillator side, one transient of charge kicks for the impulse sensitivity function (ISF), and .noise at held bias points. scripts/noise_budget.py then shapes each source with the per-cycle loop transfer of the model and integrates it.

## Method

You run the bench with `signoff sim signoff/lanclk.toml noise --corner ss`. It takes the following steps, one ngspice run at a time.

1. The bias operating point is solved alone, and its node voltages start every later run.
2. Short transients of bias, ICO, DAC, proportional path and restorer search irange, band and DAC code for 5.0 GHz, the way the loop bench does. Two longer runs at the final code and 128 codes above it give the DAC step and Kico (frequency over DAC current, read through a 0 V meter).
3. Operating points of prop alone, with vctl held at its 5.0 GHz level, give the UP and DN currents at every kp. The trimmed kp is the one whose UP step Kico x Ip lies nearest 0.10 f_out, as prop_trim sets it.
4. A PFD transient with ref and fb rising together through 50 ohm gives the width of the UP and DN reset pulses, which sets how long the proportional path's source and sink are connected to vctl in lock.
5. The ISF transient holds two identical copies of the oscillator side in one deck. Copy A takes 20 kicks of 0.5 fC (2 ps current pulses from an independent source into op0), each in a window of six cycles, then two kicks of 1.0 fC for linearity and one of 2 fC into vctl. Copy B is never kicked. The phase shift of each kick is the change of the A-B edge difference across the kick, read two and a half to five cycles after it, so the slow settling of vctl after the start cancels. Kick phases step by the golden ratio of a cycle, so they still spread over the cycle when the ring runs slightly off the searched frequency. The linearity figure is the double kick's Gamma over the swept Gamma at the same phase, taken where the sweep is larger.
6. .noise runs with the ring nodes and vctl held by voltage sources at 16 instants of one settled cycle. At each instant the current noise into op0 is split by device. The ring and latch pmos of op0 return through vctl and take Gamma(x) minus the vctl sensitivity. Every other device at op0 returns through vss and takes Gamma(x). The same deck then gives the current noise into vctl with prop idle and with UP and DN both on, split into the ICO's pico-controlled sources, the bias, the DAC and prop.
7. The budget converts each source to free-running phase noise and shapes it in the loop.

The noise deck uses the default sparse solver, because KLU breaks .noise.

## Conversion to phase noise

Noise into vctl modulates the frequency through Kico, so its one-sided phase PSD is S_phi(f) = Kico^2 S_i(f) / f^2. The vctl pole (above 100 MHz by design) is left out. The proportional path's noise is weighted by its duty in lock, the mean pulse width over the reference period.

Noise of the ring devices is converted through the ISF (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators"), with the cyclostationary noise of each device group taken at the held instants. Noise near baseband, flicker included, converts through the cycle mean of Gamma(x) sqrt(S_i(x, f)). White noise near the harmonics adds the rest of the cycle mean of Gamma(x)^2 S_i(x), where the white level is the PSD at the top of the sweep (10 GHz). The eight ring nodes are taken as equal and independent, so the sum over nodes is eight times op0. The restorer loads op0 and on0 only, which this assumption ignores.

The budget uses S_phi as the one-sided phase PSD and L(f) = S_phi / 2 as the single-sideband phase noise, so the rms jitter is sqrt(2 x integral of L(f) df) / (2 pi f_out), integrated from 10 kHz to 100 MHz. The tests check the convention against a 1/f^2 and a flat spectrum of known jitter.

## Loop shaping

| Source | Enters | Transfer to the output |
|---|---|---|
| Ring devices, ICO current sources, bias, DAC, prop current | vctl or a ring node | 1 - H |
| TDC quantisation (20 ps, uniform, variance step^2 / 12 per cycle) | integral path only | integral branch over 1 + L |
| Reference | none | taken as ideal |

H is closed_loop of the per-cycle loop equations, with alpha from the trimmed kp's mean UP and DN step and beta from ki, the DAC step and a 20 ps TDC step, as the model's loop_gains computes them. ki is the code the logic would set for beta = 1.1e-3 from the same DAC step and TDC step. The TDC step is taken at its calibrated 20 ps, not measured in this bench.

## Noise parameters of the PDK

The ASAP7 cards leave their noise section empty. Every BSIM-CMG noise parameter is therefore at its default: FNOIMOD 0 and TNOIMOD 0, NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1.0, EM 4.1e7, NTNOI 1.0, LINTNOI 0. With these defaults a 24-fin slvt device near the ring's bias shows a flicker corner of a few MHz in a single-device .noise run at tt. The flicker share of the estimate rests on these defaults, not on measured silicon.

## Not included

- Edge noise of the PFD flip-flops and the restorer is not estimated. The PFD enters only through the width of its reset pulse.
- Noise of the reference and its buffer is not included (ideal reference).
- The TDC's in-step sign weighting is not modelled; quantisation is a uniform 20 ps step.
- The proportional path is converted with the small-signal Kico, although its step is 10% of f_out.

## Results

| Figure | ss | tt | ff |
|---|---|---|---|
| jitter_ps (10 kHz to 100 MHz) | 3.12 | 4.60 | 8.54 |
| ring devices, ps | 2.26 | 1.86 | 2.34 |
| ICO current sources, ps | 0.75 | 0.90 | 1.49 |
| bias, ps | 1.62 | 3.76 | 7.85 |
| DAC, ps | 1.10 | 1.57 | 1.83 |
| proportional path, ps | 0.19 | 0.10 | 0.13 |
| TDC quantisation, ps | 0.42 | 0.44 | 0.45 |
| Kico, MHz/uA | 7.82 | 9.37 | 18.09 |
| ISF rms, rad/fC | 0.0553 | 0.0494 | 0.0825 |
| ISF linearity (double over single) | 0.988 | 0.956 | 0.809 |
| trimmed kp, alpha | 30, 0.109 | 15, 0.099 | 5, 0.088 |
| closed-loop -3 dB, MHz | 6.27 | 5.76 | 5.19 |
| CPU minutes (ngspice) | 19.2 | 21.4 | 21.0 |

All figures are model estimates from schematic simulations, one noise bench run a corner: ss and tt on the bench of commit 6150ec9, whose later changes touch only the ff fallbacks, and ff on commit ee7e3c2 (`signoff sim signoff/lanclk.toml noise --corner ff`), where the PFD transient found no operating point and ran from its uic fallback. The specification's limit of 5 ps at ss is met, and so is the 4 ps stretch. At tt the estimate is higher (4.60 ps) and misses the stretch, because the bias share grows with the smaller filter resistor and capacitor and the higher Kico. At ss the ring devices hold the largest share, most of it through the ring pmos, whose noise current leaves vctl and so takes the vctl sensitivity as well as the ring node's. The bias comes next. Its noise is mostly the thermal noise of the 500 kohm pico filter resistor and the core devices, which the 2 pF filter passes below about 160 kHz, where the loop suppresses it strongly but not fully. A larger filter capacitor lowers that share as kT/C. At ff the bias gives 7.85 ps of the 8.54 ps, with the filter at 0.8 of its nominal resistor and capacitor and Kico twice the ss value. The jitter row binds at ss only, so ff does not fail it, but the estimate there is well over 5 ps, and the pending list carries it.

The picture below is generated by scripts/plot_noise.py (`make plots`) from the phase_noise.csv of the ss run in the clean-clone CI run of commit 04f1a48. The bench writes the same table, and noise_sources.csv with the free-running spectra and loop parameters, into its run folder at every corner.

![Closed-loop phase noise by source at ss](../phase_noise.png)

## Failures met while building

- Frequency runs of 2.4 ns read up to 1.2% fast, because vctl is still settling from the start-up conditions. The final code is now corrected with two 4 ns runs at a 1 ps step before Kico is taken.
- The proportional operating points first read with the wrong sign, which picked kp 0. The UP current is the current into the held vctl source, above the idle current.
- The first ISF run stepped the kick phase by 1/24 of the searched period while the ring ran 0.3% slower. The windows slipped by 0.02 cycles each and the sweep covered only half the cycle. Its linearity pair also landed near a zero of Gamma, where the ratio (0.68) meant nothing. Golden-ratio phases and the comparison against the sweep replaced both.
- At ff one of the 64 prop operating points (UP at kp 17) did not converge, with the bias core's nodes going to NaN, and ngspice reported it as a time step too small. The bench now leaves such codes out of the trim and stops only if more than four fail.
- At ff the PFD transient found no operating point (every node NaN at -40 C), because the flip-flops and the reset loop leave no unique DC solution. The bench now retries that run with uic from the bias point, which gave UP and DN pulses of 29 and 31 ps in a run of the same deck outside the bench. The whole bench has not been rerun at ff since, so the ff column is empty.
- At ss the first search point (irange 4, band 8) runs near 3.3 GHz and left only three crossings in the short run, which the bench first took for a stopped ring. Two periods now suffice.
