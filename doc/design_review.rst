Plan review
===========

The plan was reviewed before any circuit was designed. Each finding below is a
failing case worked by arithmetic on the plan, the fix that the design carries,
and the bench or test that covers it. Rows marked *open* have their cover on the
pending list (``signoff/pending``) until the part that covers them is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sign was sampled at the AND of UP and DN, so it always read "UP first". With the feedback 100 ps early the integral path raised the frequency until the DAC railed.
     - serious
     - A SAFF clocked by DN samples UP.
     - ``tdc`` bench: every step from -3 to +3 around zero and the coarse sweep, both signs (``sign_errors``), at every corner; ``loop`` bench at tt.
   * - R2
     - Setting alpha from the crossover put the closed-loop bandwidth at 7.4 MHz, and past 8 MHz with a short TDC step.
     - serious
     - alpha = 0.10, zeta near 1.5, ki with eight fractional bits, trim from the calibrated step.
     - ``model`` rows ``bandwidth_n8/12/16`` at every corner, with kp and ki chosen by the logic's own trim around the fitted model.
   * - R3
     - An in-step sign weighted half a step raised the integral gain 2.6 times in lock (zeta 0.74, 2.4 dB of peaking).
     - serious
     - The in-step sign counts 1/8 step.
     - ``tb_tdc_decode`` (in-step cases, both signs); ``model`` rows ``peaking_n8/12/16`` (the loop equations carry the 1/8 rule and the TDC model the measured sign offset near zero).
   * - R4
     - A stop path a few ps faster than the start path decoded a small error as 255 steps and broke lock.
     - serious
     - Stop is delayed two steps in tdcsample by replica stages; tdc_decode subtracts them and clamps at zero.
     - ``tdc`` bench steps around zero, both signs; ``tb_tdc_decode`` codes near the wrap.
   * - R5
     - Band steps scale with cscale but the DAC span does not, so adjacent bands lost their overlap at ss.
     - serious
     - DAC span about 22 %, band plan sized at cscale 0.8 and 1.2.
     - ``osc`` rows ``range_low``, ``range_high``, ``band_overlap`` at every corner.
   * - R6
     - The beta-multiplier current follows T/R, not the stage loads, so the TDC step ran from 11 to 40 ps over the crossings.
     - serious
     - tdc_trim is calibrated against the reference; irange is searched with the band.
     - ``tdc`` bench picks the range and trim per corner (``tdc_step``, ``tdc_step_slow_cold``, ``tdc_step_fast_hot_low``); startup_seq calibrates in cal mode (``tb_startup_seq``, logic bench ring-speed sweep); the ``osc`` rows hold the range with irange at every corner.
   * - R7
     - A small unfiltered reference branch put 6.5 to 15 ps of jitter on the ICO.
     - serious
     - The ICO and DAC reference branch runs near the ICO current and its gate line is low-passed.
     - Built in ``bias``; ``noise`` bench, ``jitter`` row at ss (met in the clean-clone CI run of commit 04f1a48, 3.12 ps, model). The fast corner's estimate is the open case V7.
   * - R8
     - With the reference stopped, DN held the ICO 12 % low and nothing reported it.
     - serious
     - ref_watch on fb, a pclk monitor, two results discarded after the reference returns.
     - ``logic`` bench cases ``ref_loss`` and ``no_reference``; ``tb_ref_watch``, ``tb_apb_regs`` (STATUS never shows locked with the reference lost); the C bring-up's ``ref_loss`` case in the ``model`` bench (row ``bringup``).
   * - R9
     - Counting fb from clk_ref aliased near the target.
     - serious
     - fb_count in its own domain with synchronised strobes.
     - ``tb_fb_count``; ``logic`` bench cold starts at N = 8, 12, 16 and the midway-target cases.
   * - R10
     - A second whole transistor loop per corner ran past the CI budget.
     - serious
     - One transistor acquisition per corner (``loop``); the 100 ps step moved to the ``step`` bench, which starts in lock (T5).
     - CPU minutes of each long bench and the CI run's wall time in the README.
   * - R11
     - For errors between 2.85 and 3.16 ns the start bank resampled before the holding registers loaded.
     - minor
     - Start is blocked from stop until done has fallen; beyond the 2.8 ns window the code is clamped.
     - ``tdc`` bench at 2.5 to 3.2 ns (``r11_errors``).
   * - R12
     - locked fell one cycle after a large error was registered.
     - minor
     - Clear locked on the same edge.
     - ``tb_lock_detect``; the R12 assertion of lanclk_checks, counted in every ``logic`` bench run.
   * - R13
     - Per-bit synchronisers on multi-bit fields could show mixed values.
     - minor
     - Request and acknowledge for multi-bit fields.
     - ``tb_apb_regs``; the R13 assertion and the ``registers`` case of the ``logic`` bench.

Second review
-------------

A second reading of the plan and the specification worked six more cases. Each
was checked with the shortest run that shows it, where a part exists to run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - S1
     - Band and irange are chosen once at start-up. If temperature or supply then moves the ICO by more than the DAC range left on one side, the DAC saturates and lock is lost with no error code.
     - serious
     - Band hops in lock (T2). The ICO's current sources are stacked pairs. The supply pushing stayed near 11 MHz/mV, two thirds of it from the beta-multiplier core, so a supply-independent bias is still open.
     - ``osc`` bench prints the 5.0 GHz DAC code at -40 and 125 C with irange and band held, the band step in codes (row ``band_hop_step``) and the pushing; ``logic`` bench temperature-swing cases; the pushing is on the pending list.
   * - S2
     - The ICO can outrun the divider during search and gain trim, and a stopped fb hangs the sequencer.
     - serious
     - The divider divides correctly up to the top of the div sweep, 18.2 GHz, above the ICO's highest frequency. A count that has not returned within two windows sets error 6, in the search and in lock.
     - ``div`` and ``osc`` benches at every corner; ``tb_fb_count``, ``tb_sequence``; ``logic`` bench ``fb_stop`` cases.
   * - S3
     - tdcsample sees only UP, DN and both, so the reference period that calibration needs cannot be measured at an arbitrary ICO frequency.
     - serious
     - With cal high, tdcsample takes start and stop from two successive reference edges, independent of fb.
     - ``tdc`` bench ``cal_steps`` on transistors at every corner; ``tb_startup_seq``.
   * - S4
     - A 3-bit TDC trim over +-40 % steps by about 11 %, so no code lands in the 5 % acceptance window on some good dies.
     - serious
     - tdc_trim is five bits, behind a coarse range (T1).
     - ``tdc`` bench trim choice at every corner; ``logic`` bench ring-speed sweep at the tt, ss and ff fits.
   * - S5
     - A stop delay of plain gates does not track the calibrated step, so the in-step weight and the integral gain grow at ss.
     - serious
     - The two-step stop delay and the B and C sample delays are replica starved stages on ptdc, range and trim.
     - ``tdc`` bench steps around zero at every corner; the ``model`` bench measures the sign offset near zero on transistors and puts it in the TDC model.
   * - S6
     - No bench starts the beta-multiplier from a cold supply, so the lock-time budget rests on an assumed 0.1 us.
     - serious
     - biasstart raises vdd and en from zero with no preset voltages. The sequencer waits 20 reference cycles (64 ns), twice the slowest settling measured (29.8 ns at ss).
     - Rows ``bias_start`` and ``bias_settle`` at every corner; the ``model`` bench measures the settling again and the lock-time rows include the wait.

Review after the first lock
---------------------------

The plan was read again once the loop had locked at tt, from the measured block
figures and the built netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - T1
     - At ss, 0.665 V and -40 C the TDC ring gave 55 ps at its top trim code, so calibration could never read a period as 160 steps.
     - serious
     - A coarse range (1, 2, 4 and 5 units of starve current) ahead of the 5-bit trim, calibrated coarse first from the slow end.
     - Rows ``tdc_step_slow_cold`` (ss at -40 C) and ``tdc_step_fast_hot_low`` (ff at 0.665 V and 125 C) on the ``tdc`` bench.
   * - T2
     - With 2.35 % of DAC range left at ss, an ordinary cool-down forced a re-search, error 5 and a clock running up to 12 % fast.
     - serious
     - Band hops in lock by the band step measured in codes; clk_out gated by clk_en until the first lock.
     - Row ``band_hop_step``; ``logic`` bench temperature swings of 165 C both ways (hop count, excursion); outbuf clk_en run in the edge notes.
   * - T3
     - Inferring the proportional gain from the DAC step put alpha at 0.17 and the bandwidth at 9.5 MHz at ff.
     - serious
     - prop_trim holds force_up through the PFD and counts the step itself.
     - ``model`` rows ``bandwidth_n8/12/16`` with kp from the logic's trim at every corner and N.
   * - T4
     - fb alone resolved 7.7 % in the search's windows, so a die whose target lay between bands railed the DAC.
     - serious
     - fb_count counts the divider's first /2 output.
     - ``logic`` bench midway-target cases at N = 8, 12, 16; ``div`` bench checks the count tap.
   * - T5
     - A step bench that repeated the acquisition doubled the transistor CPU time.
     - serious
     - The ``step`` bench starts in lock: three cycles, the step, thirteen cycles after it, and prints the DAC code's movement beside the error.
     - ``step`` bench at every corner (row ``model_agreement``); its CPU minutes in the README.
   * - T6
     - The decode's clamp and the fast trim codes wrapped a 3.2 ns period.
     - minor
     - Calibration reads the unclamped raw difference and searches from the slow end.
     - ``tdc`` bench ``cal_steps``; ``tb_startup_seq``.
   * - D1
     - At ff the transistor loop stopped at 21.3 ns on a time-step stall, with a singular thermal node of a dummy gate-load device.
     - serious
     - The dummy devices and the sampler's MOS-capacitor loads are capacitors times cscale. The stall remained (5.7 ns) at the sampler's clock edges; with 0.05 fF on every node of the loop deck it moved to 28.06 ns, and with 0.1 fF the ff loop and step runs ran through, with trap and 4 ps kept. Its root cause in the sampler is not found.
     - Row ``lock_corners`` at ff.
   * - D2
     - Command benches set wire themselves, so ``--at wire=2`` left their loads unchanged.
     - serious
     - wire is a parameter of the locked corners and no bench defines it.
     - ``test_loop_deck`` checks the loop deck holds no wire parameter.
   * - D3
     - The loop ran the TDC at trim 16 while ki assumed 20 ps.
     - serious
     - The loop bench calibrates range and trim at its corner and sets ki from the measured step.
     - ``loop`` bench prints ``tdc_range``, ``tdc_trim`` and ``tdc_step_ps``.
   * - D4
     - The tdc bench's conversions land at arbitrary ring phases, so a compensator that fails at one counter transition can pass.
     - serious
     - The ``tdcglitch`` bench places each start from the ring waveform while its deck runs: a lattice of 70 start phases across one ring cycle, 0.229 steps apart, and one more start in any gap wider than 0.245 steps. An earlier sweep of 95 starts at 1/90 of a cycle, placed from a probe's planned move, gave 0.243, 0.205 and 0.228 steps (``signoff sim`` runs of commit f1e0bd2). In the clean-clone CI run of commit f603466 the largest gap was 0.235, 0.243 and 0.244 steps at tt, ss and ff, with 70, 72 and 78 single conversions (TDC notes).
     - ``tdcglitch`` bench (``benches/tdc.py glitch``) at every corner: rows ``tdc_glitch_spread``, ``tdc_glitch_count`` and ``tdc_glitch_coverage``.
   * - D5
     - pfd.sp is a bench that no configuration runs, and the whole deck ran the ICO 0.8 % slower than the oscillator side.
     - minor
     - The offset came from the bench: the pico filter's start-up step carried twice, different start states and different windows, and since then the node shunt (0.55 % for each 0.05 fF). The loop deck restarts pico from the bias point, corrects it for the start's kick, and measures the whole deck's own free-running frequency in its pre-runs. The ``pfd`` bench is configured, and its rows are met at every corner.
     - Oscillator design notes (D5 runs); ``pfd`` bench at every corner: rows ``pfd_dead_zone``, ``pfd_pulse_level`` and ``pfd_reset_width``.
   * - D6
     - The tdc bench overran its limit on a loaded machine and ran several ngspice processes at once.
     - serious
     - Its decks run one after another, its cost is 3.6 to 6.7 CPU minutes, and every bench's limit is at least twice its wall time on a loaded machine.
     - ``tdc`` bench limit in signoff/lanclk.toml; CI run time in the README.

Review after the noise, spur and doubled-wire landing
-----------------------------------------------------

The built design was read again once the noise, spur, duty and offset benches and
the doubled-wire table had landed, and the fixes were then worked through a
per-cycle loop model. Rows marked *open* are not fixed yet. Each names the bench, case or row that covers it, and each open row stands
on the pending list (``signoff/pending``) under the key given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - V1
     - The beta-multiplier core's 2-fin devices spread the pico and ptdc currents with a sigma of 16 % at tt, 6 % at ss and 34 % at ff over 30 seeds, so the duty bench's seeds run the ICO from 2.85 to 6.27 GHz at fixed codes at ff.
     - serious
     - Fixed: a threshold-step core of eight-device stacks of 512 fins with a mirror amplifier that holds the mirror's drain voltages equal, and the mirrors it feeds stacked alike (bias design notes). In the clean-clone CI run of commit 49c2c39 the pico sigma was 1.21, 1.28, 1.48 % and the ptdc sigma 1.51, 1.49, 1.86 % at tt, ss and ff, and the ICO's spread at fixed codes -1.83, -1.74, -3.99 % down and 1.33, 0.768, 3.59 % up (schematic).
     - ``biasspread`` bench (20 seeds, every corner) with rows ``bias_spread_pico`` and ``bias_spread_ptdc``; the duty bench's rows ``ico_mismatch_spread_low`` and ``ico_mismatch_spread_high``, all met at every corner.
   * - V2
     - Supply pushing is 10.3 to 11.8 MHz/mV, two thirds of it from the core current.
     - serious
     - Fixed with V1: the mirror amplifier holds the core's drain voltages equal. In the clean-clone CI run of commit 49c2c39 the core moved 0.0684, 0.0593, 0.0757 % per 10 mV and the whole 1.84, 3.71, 1.65 MHz/mV at tt, ss and ff (schematic).
     - The osc bench prints the pushing and its core and sources' parts; rows ``pushing_core`` and ``osc_pushing``, met at every corner.
   * - V3
     - A band hop moves the DAC by a step in codes measured at the DAC's centre, so each hop leaves a frequency jump of 0.7 to 3.4 % and drops lock for 100 to 230 cycles. The logic bench's wide swing at ss drops lock for 8047 cycles and still passes, because the swing cases judge only the end.
     - serious
     - *Open*: the hop worked out from measurements made at start-up (see W2).
     - Logic bench drift cases at every corner's model and N = 8, 12, 16, printing the largest phase error and the cycles out of lock as rows. Pending: ``review_v3_band_hop``.
   * - V4
     - A target 7 to 9.4 % beyond the last band acquires with the DAC railed and error 5, and never halts.
     - minor
     - *Open*: reachability judged before the first lock (see W5).
     - Logic bench cases 5 % and 8 % beyond either end of the bank. Pending: ``review_v4_w5_reach``.
   * - V5
     - One lost reference pulse in lock moves the feedback period by 9.1 % (model at tt, N = 16).
     - serious
     - *Open*: a bound on the proportional steering with a PFD time-out (see W1 and W3).
     - Logic bench cases with a lost and an extra pulse and phase jumps; the largest output-period excursion in lock as a row of at most 2 %; the pfd bench on transistors. Pending: ``review_v5_w1_w3_disturbance``.
   * - V6
     - With doubled wire loads the ff loop slips a cycle, no TDC range reaches the calibration target at ss, the glitch sweep spreads 32 codes at tt and the model's TDC sign deck stalls.
     - serious
     - *Open*: a larger top range in the TDC and the causes of the other misses traced.
     - doc/wire_loads.md with every row met at wire 2; tdc_step at ss with wire 2 as a project row. Pending: ``wire_loads``.
   * - V7
     - The jitter estimate is 3.1 ps at ss, 4.6 ps at tt and 8.5 ps at ff, mostly from the pico filter resistor at ff.
     - serious
     - Fixed: an 8 Mohm pico filter with 2 pF on the redesigned bias. In the clean-clone CI run of commit 49c2c39 the estimate was 2.98, 2.59 and 3.65 ps at tt, ss and ff (model).
     - The noise bench runs at tt, ss and ff with the PFD, restorer and output-buffer edge noise in its budget; rows ``jitter`` (ss) and ``jitter_tt_ff`` (tt and ff), met, and the 4 ps stretch rows met at every corner.
   * - V8
     - The CI run takes 64 to 87 minutes wall and its benches sum to about 400 CPU-minutes, against the 30-minute aim.
     - serious
     - *Partly fixed*: every bench's cost was cut without dropping a case (see X5). The clean-clone CI run of commit f603466 took 63.8 minutes wall and its spec benches sum to 380 CPU minutes; the transistor loop runs and the sampler are unchanged.
     - CI run time and each bench's CPU minutes in the README. Pending: ``ci_run_time``, ``tdc_device_budget``.
   * - V9
     - The loop bench at N = 8 at ss (commit 8300899) did not lock within 44 edges, and the whole deck runs 1.2 to 6.4 % slower than the oscillator side's estimate.
     - serious
     - *Open*: the deck's offset at low ICO current and the drift after the start traced and mended.
     - ``make lock-all``: the loop bench at N = 8, 12 and 16 at every corner, recorded. Pending: ``review_v9_lock_every_n``.
   * - W1
     - A fixed proportional width alone either slips a cycle after a lost pulse (640 ps) or slows cold acquisition past 3 us (100 ps).
     - serious
     - *Open*: a bound of about 250 ps on the proportional steering and a PFD time-out at the end of the TDC window.
     - Logic bench disturbance cases; pfd bench on transistors. Pending: ``review_v5_w1_w3_disturbance``.
   * - W2
     - A hop that keeps lock must land within 0.25 % of f, which fb counts cannot resolve within the lock-time budget at N = 8.
     - serious
     - *Open*: the neighbouring bands' offsets and the DAC gain measured at start-up as TDC phase ramps with the loop open.
     - Logic bench drift cases at N = 8, 12, 16; lock-time rows. Pending: ``review_v3_band_hop``.
   * - W3
     - A one-shot bound inside the PFD's flip-flops breaks the gain trim (force_up) and the TDC's stop and sign.
     - serious
     - *Open*: the bound acts after the TDC's taps, and force_up bypasses it.
     - Logic bench trim case; pfd bench force_up rows. Pending: ``review_v5_w1_w3_disturbance``.
   * - W4
     - 3 MHz/mV of pushing is out of reach by the core alone, because the stacked ICO sources still move 0.8 % per 10 mV with pico held.
     - serious
     - Fixed with V1 and the ICO's source switches made as wide as their sources: in the clean-clone CI run of commit 49c2c39 the whole pushing was 1.84, 3.71, 1.65 MHz/mV at tt, ss and ff, against 5 (schematic).
     - The osc bench prints ``pushing_core_pct_per_10mv`` and ``pushing_sources_mhz_per_mv`` beside the whole; rows ``pushing_core`` and ``osc_pushing``, met at every corner.
   * - W5
     - At N = 8 a target just beyond the end band's reach can rail the DAC and never lock, and error 3 stays set when the loop does not relock.
     - minor
     - *Open*: reachability judged against the span less both hop zones and one count, an acquisition time-out, and error 3 cleared when the reference returns.
     - Logic bench cases 1 %, 5 % and 8 % beyond each end and in a hop zone, and a loss with the target moved. Pending: ``review_v4_w5_reach``.

Review after the bias redesign
------------------------------

The threshold-step bias was read again once it was in the tree, with the rest of
the design as context, from DC operating points and start-up transients of the
bias with its real loads, the analog area script, and the cycle-by-cycle records
and timing of a clean-clone CI run. X1 to X3 are *open* and stand on the pending
list under the keys given. X4 and X5 are partly covered, as each row says, and
X6 is closed by a usage rule.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - X1
     - After the start-up bypass opens, gate leakage of about 220 pmos_slvt fins on pico puts pico 2.50 mV above picod through 9.6 Mohm at ss, and the pico current is 2.83 % above its loaded operating point when the bypass opens and 2.60 % above at 2 us. The biasstart bench judges settling against its own 1 us value and misses it.
     - serious
     - *Open*: settling judged against the loaded DC operating point, a filter whose leakage offset stays under about 0.3 mV or a counted bypass, and bias points taken with their loads.
     - biasstart bench at every corner and both crossings. Pending: ``review_x1_bias_settling``.
   * - X2
     - en low for 70 to 88 ns at tt lets the bypass timer close and reopen around a collapsed picod, leaving pico 47 mV high and the ICO current 38 % low for about 50 us.
     - serious
     - *Open*: every enable starts a full bypass window.
     - biasstart cases with en low for 0.5 to 1.2 times the timer's RC. Pending: ``review_x2_enable_toggle``.
   * - X3
     - The bias is 2021 of the 2730 um2 of analog area, the pico capacitor and filter resistor and the amplifier's compensation most of it.
     - budget
     - *Open*: compensation sized from an AC loop-gain check, the filter weighed against its noise, an area row.
     - Area bench and row. Pending: ``review_x3_bias_area``.
   * - X4
     - The transistor loop at ss had not settled when its run ended (177 to 13.9 ps over 43 cycles, still falling, -273 ppm), with kp clipped at 31 at irange 7.
     - serious
     - *Partly fixed*: the settling part. The loop deck's closed probe (five edges with ki at 0) now gives the code at which the loop holds still and its static phase error, and the preset takes that code. In the clean-clone CI run of commit f603466 the tt run ended settled (0.06 ps over its last 8 cycles, -1.3 ppm, rows loop_settle_drift and loop_settle_frequency) and the step bench started flat at every corner (0.68 to 1.03 ps a cycle before the step). At ss and ff the run ends locked but still moving (1.69 and 6.62 ps, -65.8 and -258.4 ppm), because the integral path raises the DAC by two codes during acquisition, and the two-run form is not built. The trim's range is not widened yet.
     - Loop and step benches at every corner. Pending: ``review_x4_prop_trim_range``, ``loop_two_run_ss_ff``, ``ci_run_time``.
   * - X5
     - A clean-clone CI run of 617c429 took 123 minutes wall on 8 cores (spec check 5507 s, faults 1496 s), past CI's 120-minute limit, with benches summing to about 600 CPU-minutes and about 95 for the faults.
     - serious
     - *Partly fixed*: every bench's cost was cut without dropping a case (saved vectors, repeated operating points, idle simulated time, the model's DC starts, the noise bench's shared ISF copies, fitted code searches in the spur, duty and noise benches, the offset bench's one-conversion runs from the sampler's idle state, the glitch sweep's placed starts at a 0.3 ns interval, one step run from a settled start, 42 loop edges, fewer cells and sparser rail vias in the flow, a layout fault caught after the floorplan). The clean-clone CI run of commit f603466 took 63.8 minutes wall on 8 cores (spec check 3192 s, faults 471 s), and its spec benches sum to 380 CPU minutes and its faults to about 16, against 452 and 79.2 minutes for 49c2c39. The loop bench's three whole transistor runs are 111 of those minutes and set the wall time, so a 2-core machine still could not land the run.
     - README bench table from the clean-clone CI run. Pending: ``ci_run_time``.
   * - X6
     - Manual mode raises en with the supply, so on a slow ramp the start-up bypass ends before the bias starts, and pico then settles only through its filter resistor.
     - minor
     - Fixed by a usage rule; circuit unchanged.
     - Datasheet, Start-up.
