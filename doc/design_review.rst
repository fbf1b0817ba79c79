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
     - ``loop`` bench; its CPU time at tt is in the README.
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
