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
     - *open*: model rows ``bandwidth_n8/12/16``. The ``loop`` bench sets kp for alpha = 0.10 from the measured frequency step of the proportional path.
   * - R3
     - An in-step sign weighted half a step raised the integral gain 2.6 times in lock (zeta 0.74, 2.4 dB of peaking).
     - serious
     - The in-step sign counts 1/8 step.
     - ``tb_tdc_decode`` (in-step cases, both signs); *open*: model rows ``peaking_n8/12/16``.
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
     - ``tdc`` bench picks the trim per corner (``tdc_step``); *open*: the calibration in startup_seq.
   * - R7
     - A small unfiltered reference branch put 6.5 to 15 ps of jitter on the ICO.
     - serious
     - The ICO and DAC reference branch runs near the ICO current and its gate line is low-passed.
     - Built in ``bias``; *open*: ``noise`` bench, ``jitter`` row at ss.
   * - R8
     - With the reference stopped, DN held the ICO 12 % low and nothing reported it.
     - serious
     - ref_watch on fb, a pclk monitor, two results discarded after the reference returns.
     - *open*: logic bench loss-of-reference cases. The discard of the first two results after reset is built and covered by ``tb_lanclk_logic``.
   * - R9
     - Counting fb from clk_ref aliased near the target.
     - serious
     - fb_count in its own domain with synchronised strobes.
     - *open*: logic bench band search.
   * - R10
     - A second whole transistor loop per corner ran past the CI budget.
     - serious
     - One loop bench per corner runs lock, hold and the 100 ps step.
     - ``loop`` bench, one run per corner. At tt the main run took 30.7 CPU minutes for 141.6 ns in the sign-off run of 2026-12-20 and 26.5 minutes in the clean-clone CI run; that CI run took about 37 minutes.
   * - R11
     - For errors between 2.85 and 3.16 ns the start bank resampled before the holding registers loaded.
     - minor
     - Start is blocked from stop until done has fallen; beyond the 2.8 ns window the code is clamped.
     - ``tdc`` bench at 2.5 to 3.2 ns (``r11_errors``).
   * - R12
     - locked fell one cycle after a large error was registered.
     - minor
     - Clear locked on the same edge.
     - *open*: lock_detect and its logic bench assertions.
   * - R13
     - Per-bit synchronisers on multi-bit fields could show mixed values.
     - minor
     - Request and acknowledge for multi-bit fields.
     - *open*: apb_regs and its register cases.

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
     - *Open*. At tt with the codes held (irange 4, band 9, DAC 465), the oscillator side moved by -2.4 % at -40 C and +2.7 % at 125 C at 0.70 V, inside the DAC's range of about 11 % on either side of mid-scale. With the supply moved as well it moved by -9.8 % (125 C, 0.665 V) and +19.7 % (-40 C, 0.735 V). These come from single ngspice runs of the loop bench's oscillator deck outside CI (schematic). The ICO's supply sensitivity must come down, and a saturated DAC must raise an error once the sequencer exists.
     - *open*: an osc row that holds the codes over temperature at every corner; the saturation error in startup_seq.
   * - S2
     - The ICO can outrun the divider during search and gain trim, and a stopped fb hangs the sequencer.
     - serious
     - The divider divides correctly up to the top of the div sweep, 18.2 GHz, at tt, ss, ff and both crossings, above the ICO's highest frequency over all codes (14.1 GHz at ff from the osc bench, about 15.5 GHz with UP held on). The time-out of a missing count belongs to fb_count.
     - ``div`` and ``osc`` benches at every corner; *open*: time-out in fb_count and startup_seq.
   * - S3
     - tdcsample sees only UP, DN and both, so the reference period that calibration needs cannot be measured at an arbitrary ICO frequency.
     - serious
     - *Open*. tdcsample has the ports ref and cal for a calibration mode that takes start and stop from two successive reference edges, independent of fb; the mode itself is not built and the top level ties cal low.
     - *open*: calibration mode in tdcsample, exercised by the ``tdc`` bench on transistors.
   * - S4
     - A 3-bit TDC trim over +-40 % steps by about 11 %, so no code lands in the 5 % acceptance window on some good dies.
     - serious
     - tdc_trim is five bits over the same range, 2.6 % of the mid-code current a step.
     - ``tdc`` bench trim choice at every corner; *open*: a continuous ring-speed sweep in the logic bench with startup_seq.
   * - S5
     - A stop delay of plain gates does not track the calibrated step, so the in-step weight and the integral gain grow at ss.
     - serious
     - The two-step stop delay and the B and C sample delays are replica starved stages on ptdc and tdc_trim.
     - ``tdc`` bench steps around zero at every corner; *open*: the measured code distribution in the model.
   * - S6
     - No bench starts the beta-multiplier from a cold supply, so the lock-time budget rests on an assumed 0.1 us.
     - serious
     - biasstart raises vdd and en from zero with no preset voltages. The bias started at tt, ss, ff, slow-and-cold and fast-and-hot-at-low-supply, settling in 14.7 to 30.6 ns (biasstart bench, schematic).
     - Rows ``bias_start`` and ``bias_settle`` at every corner; *open*: the bias wait of startup_seq and the model's lock time.
