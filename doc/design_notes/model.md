# Loop model

The model bench (benches/model.py) measures the blocks at the corner in short schematic runs, fits a current law to the ICO and a rate law to the TDC ring, and runs real-number models of the analog blocks around the logic in Verilator. The equations, the fits and the step comparison are in model/, with tests in tests/test_model_*.py.

## Design failures

**ICO measured while the bias settled.** The first oscillator decks started with uic and no initial condition on the bias, so pico began at 0 V and the ICO ran fast while the beta-multiplier settled over about 20 ns. A 2.6 ns run at irange 4, band 8, DAC 512 read 6.34 GHz against 4.73 GHz with the bias at its operating point. Every deck now starts from an operating point of the bias alone.

**ICO frequency still moving after 1 ns.** With the bias preset, the frequency at the same codes still fell from 4.76 to 4.71 GHz between 0.9 and 2.1 ns. The control node settles with a tail of a few ns. The oscillator decks now run 3.8 ns and count edges over the last 1.6 ns only. What remains of the tail shows in the held-out error.

**Zero-length wait in the ICO model.** When the phase fell within a femtosecond of a half-cycle boundary, the computed wait rounded to zero and the ICO process looped at one instant until Verilator stopped with "Inactive region did not converge". The wait is now at least 2 fs and the phase is snapped to the boundary at the edge.

**Feedback edges before the first reference edge.** With the PFD enabled from time zero, the first feedback edge raised DN until the first reference edge about 3 ns later, which slowed the ICO before the step run had begun. Settled runs now hold reset, and with it the PFD, until 300 ps before the first reference edge, and place that edge on a feedback edge taken from a probe run with the PFD held off.

**Bias settling in settled runs.** The model's bias settling (1 - exp(-t/tau) after en) stretched the first fb periods of a run meant to start in lock to 3.3 ns. Runs that start in lock now pass +bias_settled.

**Phase word of the late half cycle.** The first TDC model set phase bits k >= 16 - state in the late half of the ring cycle, where the decode counts the cleared bits from stage 0. A 100 ps interval at 20 ps a step then decoded as 1 step and 250 ps as 8. The late half now sets bits k >= state - 8, and tests/test_model_tdc.py runs the model through the real decode (100 ps reads 5 steps, one reference period in cal mode reads 162 raw steps).

**Refit from the default start.** The second ICO fit, over all sixteen points, started from the default guess and stopped in a poor minimum at tt (rms 9.7 % against 0.8 % for the first fit), which halved ki in the stand-in trim. It now starts from the first fit and reaches about 1 %.

**DAC step of the law.** Over the corners the fitted law gives the DAC step at the codes of each N within about 15 % only, because the DAC's share of the ICO current does not scale with irange as cleanly as the base current. The rows therefore scale the law's DAC step to the step measured at that N's codes (128 codes apart), and the equation check uses the law's own step, as the SystemVerilog ICO does.

**Sign taken before the late edge was recorded.** The first version of the arbiter offset compared the UP and DN edge times on the rising edge of both, which comes at the same instant as the later of the two. The process that records that edge could run after the comparison, so a 100 ps DN lead read as UP first. The sign is now taken after the two-step stop delay, when both times are in. A flag marks the pending sign, because Verilator has no unknown value to mark it with.

**Sign conversions too close together at ss.** With conversions 1.05 ns apart the sampler at ss gave no done for four of ten conversions, because it had not rearmed. The sign deck now spaces them 1.6 ns apart, where every conversion at ss gave its done.

**Ring window too short for range 0.** With the coarse range in the ring, range 0 at trim 0 runs at about 48 ps a step at ff (a half period near 0.39 ns), so the 0.9 ns left of a 1.2 ns window after settling held only two crossings and the ring read as stopped. Each ring setting now runs 2.0 ns.

**DN probe at the lowest irange.** With the stacked ICO sources, the first fit at ff puts 5.0 GHz at irange 0 and band 14. There, DN held at kp 16 sinks most of the base current and the ICO stopped, so the bench had no proportional step. The probe now halves kp (16, 8, then 4) until DN leaves the ICO running, and takes both steps at that kp. tt and ss run at kp 16 as before.

**Model slowed down while the reference was stopped.** With the reference stopped in lock the model ran about 250 times slower than in a cold start (0.03 simulated us a second at tt), slower the longer the loss lasted, and its memory grew. In the bring-up testbench each further 100 ns of loss took longer than the one before (0.07 s for the first, 1.4 s for the tenth). The ICO model waits for each half cycle with a fork of a delay and an event wait on its control changes, ended with disable fork. In Verilator 5.046 the disabled event wait evidently stays queued on the event until the event next fires, since triggering the event ends both the slowdown and the growth. In lock every reference cycle changes UP, DN or the DAC code and empties the queue, but with the reference stopped no control changes, so about ten waits a nanosecond pile up. The ICO now triggers its own event before disable fork, which ends the wait normally. Ten 100 ns steps of loss then took 5 to 8 ms each. A cold start of tb_model at N = 16 with the tt parameters of tests/cases/ ran at 23 instead of 5 simulated us a second, and its feedback edges, like those of a settled run with a 100 ps step, were identical to the old model's. The logic bench (signoff sim, tt, on this change and on the commit before it) printed the same figures in every case, while its reference-loss case fell from 5.8 to 0.2 s and the whole bench from 1.45 to 0.71 CPU minutes. A first attempt that replaced the fork by timers of numbered generations, each ending by itself, put the first ICO edge 145 ps after enable instead of 690 ps, because the timer process read the frequency before the bias start time of the same instant was set, and it was dropped.

