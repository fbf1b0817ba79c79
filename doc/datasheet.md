# lanclk datasheet

lanclk is a hybrid integer-N PLL that clocks the fabric of a network-switch network on chip. It multiplies a 312.5 MHz reference by N = 8, 12 or 16 and gives you 2.5, 3.75 or 5.0 GHz on clk_out. It is a pre-layout design on the ASAP7 predictive FinFET kit for 0.7 V ±5 % and −40 to 125 °C. The analog blocks are hand-written SPICE on the kit's models with estimated wire loads, and nothing analog is drawn. The loop logic is synthesisable SystemVerilog with an APB register block.

The loop has two paths into one control node (vctl). The proportional path is analog. The PFD's UP and DN pulses steer a trimmed current straight into vctl, so the in-band phase correction has no quantisation. The integral path is digital. A ring-delay-line TDC with a ring-cycle counter measures each UP/DN interval, and an accumulator in the logic drives a 10-bit current DAC into vctl. vctl sets the current of a four-stage current-controlled ring oscillator (ICO) with 16 switched-capacitor bands and eight current ranges (irange). After reset the logic starts the PLL by itself and raises locked once the loop has settled.

## Block diagram

```
 ref_in -> refbuf -+-> pfd (en, force_up) --UP/DN--> prop (kp) ------------------------+
                   |    |                                                              v
                   |    +--UP/DN/both--> tdcring + tdcsample (range, trim, cal) --raw--> logic --> dac (10 b) --> vctl --> ico (band, irange) --> restore --> outbuf (clk_en) --> clk_out
                   |                                                                ^  |                                                          |
                   |   bias (pbias, nbias, pico, ptdc)                               |  +-- APB registers, status, error codes                     |
                   +-> clk_ref (logic clock) --------------------------------------+                                                             |
 fb, count <--------------------------------------- divider  /2 -> 2/3 -> /2 -> /1|/2 <------------------------------------------------------------+
```

| Block | Function |
|---|---|
| bias | Beta-multiplier with start-up, gives pbias and nbias to the proportional path, pico to the ICO and DAC, and ptdc to the TDC ring |
| refbuf | Two inverters that restore the reference edge and give ref (clk_ref of the logic) |
| pfd | Tristate PFD with a reset delay near 40 ps, an enable and force_up for the gain trim |
| prop | Steers kp units of current into vctl (UP) or out of it (DN) |
| tdcring, tdcsample | Eight-stage starved ring with coarse range and fine trim, sampled by two banks of eight sense-amplifier flip-flops and a 4-bit TSPC ring-cycle counter read three times |
| dac | Five thermometer MSBs and five binary LSBs of cascoded PMOS current into vctl, scaled by irange |
| ico | Four pseudo-differential starved stages with a 4-bit binary capacitor bank on every ring node |
| restore | Restores the ring swing to full rail with a duty cycle near 50 % |
| divider | TSPC /2, 2/3, /2 and /1-/2 with a count tap at half the ICO frequency |
| outbuf | Tapered inverters into 20 fF, held low by clk_en until the first lock |
| logic | TDC decode, integral accumulator, start-up sequencer, band search, gain trim, lock detection and APB registers |

## Ports

The analog top level (circuits/lanclk.sp) has these ports. Every port other than ref_in, clk_out and the supplies connects to the logic.

| Port | Direction | Meaning |
|---|---|---|
| ref_in | in | Reference, 312.5 MHz, full swing |
| clk_out | out | Output clock into 20 fF |
| avdd, avss | supply | 0.7 V ±5 % and ground |
| ref | out | Buffered reference, the logic's clk_ref |
| fb, count | out | Divider output and its count tap (half the ICO frequency) |
| raw0 to raw41 | out | TDC sample bits (raw41 is done, raw40 the sign) |
| en, pfd_en, force_up, clk_en, cal | in | Enables of bias, ICO and ring, the PFD, the gain-trim force, the output buffer and the TDC's calibration mode |
| band0 to band3, irange0 to irange2 | in | ICO band and current range |
| therm0 to therm30, bin0 to bin4 | in | DAC code, thermometer MSBs and binary LSBs |
| kp0 to kp4 | in | Proportional path current |
| sel0, sel1 | in | Divide ratio (0, 1, 2 for N = 8, 12, 16) |
| range0, range1, trim0 to trim4 | in | TDC ring coarse range and fine trim |

The logic (rtl/lanclk_logic.sv) adds these ports on your side.

| Port | Direction | Meaning |
|---|---|---|
| rst_n | in | Asynchronous power-on reset, active low |
| pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB slave |
| prdata[31:0], pready, pslverr | out | APB slave, no wait states (pready is always high) |
| strap_manual, strap_n_sel[1:0], strap_band[3:0], strap_irange[2:0], strap_dac[9:0], strap_kp[4:0], strap_ki[7:0], strap_tdc_range[1:0], strap_tdc_trim[4:0] | in | Reset values of the registers, strap_manual selects manual mode |
| locked | out | Lock flag |
| error[2:0] | out | Error code |

## Registers

pslverr is raised for an unmapped or misaligned address, a write to STATUS, and a write to a code register outside manual mode. Code registers read the live values in every mode.

| Offset | Register | Access | Reset |
|---|---|---|---|
| 0x00 | CTRL | read, write | enable 1, n_sel and manual from the straps |
| 0x04 | STATUS | read | 0 |
| 0x08 | BAND | read, write in manual mode | strap_band |
| 0x0C | IRANGE | read, write in manual mode | strap_irange |
| 0x10 | DAC | read, write in manual mode | strap_dac |
| 0x14 | KP | read, write in manual mode | strap_kp |
| 0x18 | KI | read, write in manual mode | strap_ki |
| 0x1C | TDC_TRIM | read, write in manual mode | strap_tdc_trim |
| 0x20 | TDC_RANGE | read, write in manual mode | strap_tdc_range |
| 0x24 | LOCK_CFG | read, write | 0x4042 |

| Register | Bits | Field |
|---|---|---|
| CTRL | 0 | enable |
| CTRL | 2:1 | n_sel (0, 1, 2 for N = 8, 12, 16) |
| CTRL | 3 | manual (reads 1 while strap_manual is high) |
| CTRL | 4 | restart, write 1, reads 0 |
| STATUS | 3:0 | state |
| STATUS | 4 | locked (reads 0 while ref_lost is set) |
| STATUS | 5 | ref_lost |
| STATUS | 8:6 | error |
| BAND | 3:0 | band |
| IRANGE | 2:0 | irange |
| DAC | 9:0 | DAC code |
| KP | 4:0 | kp |
| KI | 7:0 | ki, eight fractional bits |
| TDC_TRIM | 4:0 | fine trim |
| TDC_RANGE | 1:0 | coarse range |
| LOCK_CFG | 3:0 | lock threshold in TDC steps (2) |
| LOCK_CFG | 7:4 | unlock threshold in TDC steps (4) |
| LOCK_CFG | 15:8 | results to lock (64) |

Every write crosses to clk_ref as one word through a handshake, so no field shows a mix of old and new bits. Keep the unlock threshold at 4 steps or less, because the lock assertion of the logic uses 4 steps.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.7 V ±5 % (0.665 to 0.735 V) |
| Temperature | −40 to 125 °C |
| Reference | 312.5 MHz, driven through 50 ohm with 20 ps edges in the benches |
| Output | 2.5, 3.75 or 5.0 GHz (N = 8, 12, 16) into 20 fF |
| Passives | Ideal resistors and capacitors with ±20 % spread |
| Wire loads | 0.15 fF on each local net and 1 fF on each net between blocks |
| Mismatch | Threshold offset of σ 10 mV for one fin, scaled by 1/√fins |

The results are judged at three corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | nominal |
| ss | slow | 0.665 V | 125 °C | +20 % |
| ff | fast | 0.735 V | −40 °C | −20 % |

The TDC step is also held at ss and −40 °C and at ff, 0.665 V and 125 °C.

## Normal operation

### Start-up

Hold rst_n low while the supply comes up, with the straps at the values you want after reset. In automatic mode (strap_manual low) en, pfd_en and clk_en are low during reset, so clk_out stays low. In manual mode en is high while the supply comes up, even with rst_n low, so on a slow supply ramp the bias's start-up bypass ends before the bias has started, and the ICO and DAC currents then settle only through the pico filter. Bring the supply up with strap_manual low and set CTRL.manual afterwards. The internal reset is released on the second clk_ref edge after rst_n rises, and with CTRL.enable set the sequencer steps through the states below. You can follow it in STATUS.state. The typical times are those of the RTL testbench tb_sequence (`make test-logic`) with a behavioural loop at N = 16, as the Verification section of the logic guide, Loop logic, reports them.

| State | Name | What happens | Typical time |
|---|---|---|---|
| 0 | Idle | Disabled, or one cycle before a start; the divide ratio is taken here | |
| 1 | Bias | en high for 20 reference cycles | 64 ns |
| 2 | Calibrate | The TDC ring is trimmed until one reference period reads 152 to 168 steps (20 ps a step) | 0.04 to 0.15 µs |
| 3 | Range | irange is searched with the DAC at 512 and band 8 | 0.20 µs |
| 4 | Band | band is searched and the band nearer the target is taken | 0.27 µs |
| 5 | Trim | kp, ki and the band hop in DAC codes are set from three frequency counts | 0.50 µs |
| 6 | Acquire | pfd_en high, the integral path runs from DAC code 512 | 0.5 to 1.0 µs |
| 7 | Locked | locked high and clk_en raised; band hops follow drift | |
| 8 | Manual | Codes from the registers, integral path running | |
| 9 | Halted | Stopped on error 1, 2, 4 or 6 until a restart | |

### Lock

locked rises after 64 consecutive TDC results within 2 steps (LOCK_CFG). A result between 2 and 4 steps restarts the count and keeps lock. A result above 4 steps clears locked on the clk_ref edge that takes it into the accumulator. clk_en is raised at the first lock and kept, so the fabric never sees the frequencies of the search. To change N, write CTRL with the new n_sel and restart set, because the ratio is taken in Idle.

### Band hops

In Acquire and Locked the logic keeps the DAC code inside its middle 90 %. A code above 972 or below 51 steps the band by one toward the target and moves the code by the measured band step the other way, at most once every 16 reference cycles. In the RTL testbench tb_sequence the loop held lock through such hops.

### Error codes

| Code | Meaning | What the sequencer does |
|---|---|---|
| 0 | None | |
| 1 | No band reaches the target with the DAC near mid-scale | Halts |
| 2 | TDC calibration or gain trim out of range | Halts |
| 3 | Reference lost or missing | Waits, then reacquires |
| 4 | N not supported (n_sel = 3) | Halts |
| 5 | Drift beyond the last band in lock | Keeps tracking |
| 6 | Feedback count missing for two windows | Halts, with locked, clk_en and pfd_en low |

A restart (CTRL.restart) or a disable clears the error and clk_en and starts again from Idle.

## Special cases

**Loss of reference.** After 16 feedback cycles without a reference edge the logic drives pfd_en and locked low at once, freezes the accumulator and sets error 3. When the reference returns, acquisition restarts from the frozen DAC code, and error 3 clears at the next lock. Before the loop runs, the register block watches the reference from pclk and sets STATUS.ref_lost after 64 pclk cycles without a reference edge.

**Manual mode.** With strap_manual or CTRL.manual set, the sequencer is bypassed. band, irange, kp, ki, tdc_range and tdc_trim follow the registers, en, pfd_en and clk_en are high, and locked still comes from the lock detector. A DAC write loads the accumulator once, and the integral path moves the code from there.

**Bring-up firmware.** The C bring-up in firmware/, described in the firmware guide, runs power-up, band search, trim, lock poll and recovery from loss of reference against the model. Its failures are the model bench's bringup_failures figure.

## Results

Every figure is in the generated tables, [lanclk results](datasheet_results.md), which `make datasheet` writes from a sign-off run's spec/values.csv and report.json, the limits and circuits/*.sp, with the run's commit and date given on the command line. The tables hold every row of the specification and the project's own rows, each with its limit and its worst figure at tt, ss and ff. Kind says whether a row is judged on the model (real-number blocks fitted at that corner around the RTL, or the noise budget), on the schematic (the kit's models and estimated wire loads) or on the logic's layout (the OpenROAD flow). The limits are the specification's.

The tables committed now are generated from the clean-clone CI run of commit f603466 on 2026-12-23, which ended SIGNOFF PASS with 62 of 62 spec items passed and the four planted faults were each caught (faults 4 of 4). Every row of the specification and every project row was met at every corner, the bias spread, supply pushing, ICO spread and jitter rows of the threshold-step bias included.

### Doubled wire loads

Nothing analog is drawn, so every bench was also run at every corner with each wire load doubled (`signoff sim signoff/lanclk.toml BENCH --corner C --at wire=2`, schematic). `make wire-loads` made those runs on commits 14c606a, 29693f2, 331cdfe, 467a0f6, 51b63c0, 57b63ca and ee7e3c2, and its generated table, Doubled wire loads, compares each with the clean-clone CI run of 04f1a48 and names the commit of every run. Most rows keep their limits. The oscillator still spans 2.5 to 5.0 GHz, the divider still runs at 12.5 GHz at ss, the spur moves by less than 2 dB and the jitter at ss stays at 2.97 ps. These rows miss or give no figure with doubled wires.

| Row | Corner | With doubled wires |
|---|---|---|
| static_phase_error | ss | 31.69 ps, locked |
| lock_corners, static_phase_error | ff | not locked, 75.27 ps |
| model rows, model_agreement | tt, ss (model), every corner (agreement) | no figure |
| TDC, glitch and offset rows | ss | no figure, no TDC range reaches the 20 ps step |
| tdc_glitch_spread | tt | 32 codes |
| duty_low, duty_high | tt, ff | no figure |
| static_phase_error_mismatch | tt | no figure |

### Power and area

Power is given by block at tt and 5.0 GHz, from the transistor loop (schematic) with the logic's OpenSTA power (synthesised logic), in the generated tables. The logic's area comes from the flow bench (layout). The analog blocks' area is an estimate by scripts/analog_area.py from their devices in circuits/*.sp. Each fin counts one fin pitch (27 nm) by two gate pitches (54 nm), each device adds two fin pitches by two gate pitches, and the ideal capacitors and resistors count 2 fF/µm² and 25 kΩ/µm². The kit has no passive device, so both densities are assumed, and routing is not counted. The analog blocks come to about 2,730 µm² (`python3 scripts/analog_area.py` on this tree), of which the bias is 2,021 µm² (its 3.1 pF of capacitors and 8.5 Mohm of resistors 1,890 µm², its fins 131 µm²), and the proportional path, ICO and DAC capacitors most of the rest. The bias's share is a known excess, on the pending list as review_x3_bias_area.

## Plots

![ICO tuning curves at tt](tuning_curves.png)

The tuning curves show the ICO frequency against DAC code for every band at the training irange, and for every irange at the training band. The points are the oscillator runs that the model bench made on the schematic at tt, and the lines are the model's fitted law from the same run. They are drawn by scripts/plot_tuning.py from the model bench at tt of the clean-clone CI run of commit f603466.

![Lock transient at tt](lock_transient.png)

The lock transient is the transistor loop at tt (loop bench, schematic) of the clean-clone CI run of commit f603466. The loop starts from preset codes with a 200 ps phase error and holds lock at 5.0 GHz.

![Phase noise by corner, with the sources at ss](phase_noise.png)

The phase noise is the noise bench's estimate at 5.0 GHz (model) from the same CI run: the closed-loop totals at tt, ss and ff and every source at ss, the edge noise of the PFD, restorer and output buffer included. The reference and its buffer are taken as ideal.

![Logic layout](logic_layout.png)

The logic's layout is drawn by scripts/plot_layout.py (`make layout-plot`) from the routed GDS of `signoff sim signoff/lanclk.toml flow` on commit 7f8688d, whose flow settings and logic the CI run of f603466 used unchanged.
