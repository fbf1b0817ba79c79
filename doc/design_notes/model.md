# Loop model

The model bench (benches/model.py) measures the blocks at the corner in short schematic runs, fits a current law to the ICO and a rate law to the TDC ring, and runs real-number models of the analog blocks around the logic in Verilator. The equations, the fits and the step comparison are in model/, with tests in tests/test_model_*.py.

## Block runs

Each oscillator run starts from the DC solution of the whole oscillator side, with the ring held mid-wave and vctl near its level, and the frequency is read over whole pairs of periods from 0.35 ns on, because successive periods at the restorer output alternate by about 0.4 %. Code sets that differ in band alone share one run, one segment each. Every other training point, each code set of an N and the code set 128 DAC codes above it get a run of their own, and the proportional probe (UP, then DN, held at kp 16) follows the 5.0 GHz rest point in its run. A segment lasts 2.6 periods after its settling, at 0.7 times the frequency of a rough law for the training points and at 0.85 times the first fit's for the others.

| Run | Content | Simulated time at tt |
|---|---|---|
| bias_op | operating point of the bias alone | |
| bias_settle | bias from a cold supply | 200 ns |
| tdc_ring | ring at seven range and trim settings, (2, 4) held out | 13.6 ns |
| tdc_sign | sampler with its ring held stopped, one warm-up and four conversions | 6.3 ns (8.3 ns at ss) |
| ico_r4_bands | irange 4, DAC 512, bands 8, 0, 12 and 15 | 4.5 ns |
| ico_r4_b8_d1023, ico_r1_b8_d512, ico_r7_b8_d512, ico_r2_b12_d512 | one training point each | 1.0 to 1.6 ns |
| ico_n8_d*, ico_n12_d*, ico_n16_d* | codes of each N and 128 codes above | 0.9 to 1.6 ns |
| ico_n16_prop_kp16 | 5.0 GHz rest point, UP and DN | 3.1 ns |

Two training points of the earlier ten, (4, 8, 0) and (4, 4, 512), were dropped because they do not move the fit where it is used. Refitted without them from the frequencies of the earlier tt run, the first fit picks the same irange and band at every N (DAC codes within 4), its held-out error is 1.15 % against 1.18 %, and the largest error over all sixteen points is 1.56 %. Of the other single points only (4, 12, 512) kept the same picks, and of the other pairs only (4, 4, 512) with (4, 12, 512) and (4, 8, 0) with (4, 8, 1023), the last with a held-out error of 9.9 %; every other point or pair moved the codes of an N to another irange or band. The sign conversions went from nine to four. The arbiter offset moves no row: the model run with the earlier bench's tt fit and offsets of -10, 0, 6, 12 and 18 ps gave the same bandwidth (within 0.001 MHz), peaking, lock time and codes at every N, and only the equation check moved (1.5 to 3.5 %).

## Run time

Every run below is `signoff sim signoff/lanclk.toml model --corner C -j 1`, schematic blocks and model figures, on a machine that ran other benches at the same time (load 8 to 10 on 8 cores), so the CPU minutes are those of a loaded machine. bench_cpu_minutes counts every tool that the bench starts (ngspice, Verilator, gcc and the model's own runs).

| Corner, commit | bw_n8/12/16 (MHz) | peak_n8/12/16 (dB) | lock_n8/12/16 (us) | bring-up failures | ngspice, bench CPU minutes |
|---|---|---|---|---|---|
| tt, 587ca42 (earlier bench, quiet machine) | 6.25, 6.09, 5.55 | 0.59, 0.73, 0.68 | 2.13, 1.99, 1.94 | 0 | 9.12, 9.85 |
| tt, 631b60f | 6.26, 5.95, 5.89 | 0.55, 0.58, 0.58 | 2.15, 2.08, 2.06 | 0 | 3.68, 4.39 |
| tt, 39a7b53 (load near 8) | 6.26, 5.95, 5.89 | 0.55, 0.58, 0.58 | 2.15, 2.08, 2.06 | 0 | 2.95, 3.53 |
| ss, 631b60f | 6.67, 5.82, 5.83 | 0.49, 0.62, 0.63 | 2.24, 1.74, 2.20 | 0 | 7.47, 8.02 |
| ss, 6a61d69 | 6.67, 5.82, 5.83 | 0.49, 0.62, 0.63 | 2.24, 1.74, 2.20 | 0 | 4.40, 5.10 |
| ff, 631b60f | 6.09, 5.92, 5.84 | 0.70, 0.66, 0.66 | 1.84, 2.05, 2.06 | 0 | 3.39, 4.11 |

At ss seven of the eleven oscillator runs spent 40 to 50 s in failed gmin stepping before source stepping found its DC solution. Since 6a61d69 a run goes straight to source stepping once an earlier one has needed it, and returns to gmin stepping where source stepping alone fails, as it does at tt and ff. The ss figures did not change. The first oscillator run at ss still pays the failed gmin stepping (1.0 of the 4.4 ngspice minutes), and the sign run at ss keeps its 1.6 ns slot (1.2 minutes). The model's own runs take under 2 s, and building tb_model and the bring-up testbench with Verilator takes most of the rest (0.3 to 0.5 CPU minutes each).

With the planted fault of the proportional path (the UP source mirror at 8 of its diode's 16 fins) the bench at tt on 631b60f measured 18.5 MHz per kp with UP held against 35.5 without the fault, the trim raised kp to 9, 16 and 27, and bandwidth_n8, bandwidth_n12 and bandwidth_n16 were missed at 8.70, 8.12 and 8.75 MHz (bench CPU 4.36 minutes, loaded). N = 16 moves furthest past the limit, N = 8 nearly as far.

The tt figures moved by less than the fits' own error except where the logic's trim picked the next kp (13 to 14 at N = 16, a 6 % step of bandwidth). The earlier bench read every frequency 0.25 to 0.85 % high on the tail of its start (see below), unequally from point to point, which put up to 5 % into a DAC step. Its ICO fit had an rms error of 0.65 % and a held-out error of 1.18 %; the new one has 0.71 % and 1.26 %.

## Design failures

**ICO measured while the bias settled.** The first oscillator decks started with uic and no initial condition on the bias, so pico began at 0 V and the ICO ran fast while the beta-multiplier settled over about 20 ns. A 2.6 ns run at irange 4, band 8, DAC 512 read 6.34 GHz against 4.73 GHz with the bias at its operating point. Every deck now starts from an operating point of the bias alone.

**ICO frequency still moving after 1 ns.** With the bias preset, the frequency at the same codes still fell from 4.76 to 4.71 GHz between 0.9 and 2.1 ns. The oscillator decks then ran 3.8 ns and counted edges over the last 1.6 ns, which cost 0.22 to 0.40 CPU minutes a point, 5.4 of the bench's 9.8 at tt. A 15 ns run at irange 4, band 8, DAC 512 showed that the tail was the start under uic, where the nodes inside the current sources and the DAC begin at zero: the frequency settled to 4.6245 GHz with a time constant near 1 ns, and the 2.2 to 3.8 ns window still read 0.25 % high. The same deck started from its DC solution (no uic, the ring held mid-wave by .ic) was within 0.08 % of that value in its first two periods and within 0.01 % after 1 ns. A change of the DAC code or of irange inside a running deck brings a tail back (512 to 1023 read 0.36 % low and irange 1 to 7 read 1.5 % low over the next ns), while a change of band does not, so only band changes share a run.

**Zero-length wait in the ICO model.** When the phase fell within a femtosecond of a half-cycle boundary, the computed wait rounded to zero and the ICO process looped at one instant until Verilator stopped with "Inactive region did not converge". The wait is now at least 2 fs and the phase is snapped to the boundary at the edge.

**Feedback edges before the first reference edge.** With the PFD enabled from time zero, the first feedback edge raised DN until the first reference edge about 3 ns later, which slowed the ICO before the step run had begun. Settled runs now hold reset, and with it the PFD, until 300 ps before the first reference edge, and place that edge on a feedback edge taken from a probe run with the PFD held off.

**Bias settling in settled runs.** The model's bias settling (1 - exp(-t/tau) after en) stretched the first fb periods of a run meant to start in lock to 3.3 ns. Runs that start in lock now pass +bias_settled.

**Phase word of the late half cycle.** The first TDC model set phase bits k >= 16 - state in the late half of the ring cycle, where the decode counts the cleared bits from stage 0. A 100 ps interval at 20 ps a step then decoded as 1 step and 250 ps as 8. The late half now sets bits k >= state - 8, and tests/test_model_tdc.py runs the model through the real decode (100 ps reads 5 steps, one reference period in cal mode reads 162 raw steps).

**Refit from the default start.** The second ICO fit, over all sixteen points, started from the default guess and stopped in a poor minimum at tt (rms 9.7 % against 0.8 % for the first fit), which halved ki in the stand-in trim. It now starts from the first fit and reaches about 1 %.

**DAC step of the law.** Over the corners the fitted law gives the DAC step at the codes of each N within about 15 % only, because the DAC's share of the ICO current does not scale with irange as cleanly as the base current. The rows therefore scale the law's DAC step to the step measured at that N's codes (128 codes apart), and the equation check uses the law's own step, as the SystemVerilog ICO does.

**Sign taken before the late edge was recorded.** The first version of the arbiter offset compared the UP and DN edge times on the rising edge of both, which comes at the same instant as the later of the two. The process that records that edge could run after the comparison, so a 100 ps DN lead read as UP first. The sign is now taken after the two-step stop delay, when both times are in. A flag marks the pending sign, because Verilator has no unknown value to mark it with.

**Sign conversions too close together at ss.** With conversions 1.05 ns apart the sampler at ss gave no done for four of ten conversions, because it had not rearmed. The sign deck now spaces them 1.6 ns apart, where every conversion at ss gave its done.

**Ring window too short for range 0.** With the coarse range in the ring, range 0 at trim 0 runs at about 48 ps a step at ff (a half period near 0.39 ns), so the 0.9 ns left of a 1.2 ns window after settling held only two crossings and the ring read as stopped. Each range 0 setting at trim 16 and above now runs 2.0 ns and below trim 16 4.0 ns. Ranges 1 to 3 run 1.4 ns, which holds three half periods at 42 ps a step, the slowest of them at ss with doubled wire loads.

**DN probe at the lowest irange.** With the stacked ICO sources, the first fit at ff puts 5.0 GHz at irange 0 and band 14. There, DN held at kp 16 sinks most of the base current and the ICO stopped, so the bench had no proportional step. The probe now halves kp (16, 8, then 4) until DN leaves the ICO running, and takes both steps at that kp. tt and ss run at kp 16 as before.

**Model slowed down while the reference was stopped.** With the reference stopped in lock the model ran about 250 times slower than in a cold start (0.03 simulated us a second at tt), slower the longer the loss lasted, and its memory grew. In the bring-up testbench each further 100 ns of loss took longer than the one before (0.07 s for the first, 1.4 s for the tenth). The ICO model waits for each half cycle with a fork of a delay and an event wait on its control changes, ended with disable fork. In Verilator 5.046 the disabled event wait evidently stays queued on the event until the event next fires, since triggering the event ends both the slowdown and the growth. In lock every reference cycle changes UP, DN or the DAC code and empties the queue, but with the reference stopped no control changes, so about ten waits a nanosecond pile up. The ICO now triggers its own event before disable fork, which ends the wait normally. Ten 100 ns steps of loss then took 5 to 8 ms each. A cold start of tb_model at N = 16 with the tt parameters of tests/cases/ ran at 23 instead of 5 simulated us a second, and its feedback edges, like those of a settled run with a 100 ps step, were identical to the old model's. The logic bench (signoff sim, tt, on this change and on the commit before it) printed the same figures in every case, while its reference-loss case fell from 5.8 to 0.2 s and the whole bench from 1.45 to 0.71 CPU minutes. A first attempt that replaced the fork by timers of numbered generations, each ending by itself, put the first ICO edge 145 ps after enable instead of 690 ps, because the timer process read the frequency before the bias start time of the same instant was set, and it was dropped.


**Sign run held up by the TDC ring.** The sign run took 2.9 CPU minutes at tt, a third of the bench. With the ring running, every time step stays near 3 ps for the whole run, although the sign comes from up and dn alone. The ring is now held stopped by its own enable, which read the same nine signs and cut the run to 2.1 CPU minutes for the same 16.9 ns. A maximum step of 6 ps or more stopped the run with "Timestep too small" at the node cal, and the sampler has no DC solution to start from (gmin and source stepping failed), so the run keeps uic, its 3 ps step and its warm-up conversion. It now reads four conversions 1.1 ns apart at tt and ff, where the sampler rearms 0.72 ns after a start, and 1.6 ns apart elsewhere.
