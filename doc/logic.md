# Loop logic

The loop logic turns each TDC measurement into a step of the 10-bit DAC code that drives the integral path. It is synthesisable SystemVerilog in rtl/, clocked by the reference clock clk_ref (the refbuf output) and by the TDC's done strobe. In the loop deck it runs inside ngspice as one d_cosim instance, built by Verilator through ngspice's vlnggen script.

| Module | Clock | Job |
|---|---|---|
| lanclk_logic | clk_ref | Top for the loop run: unpacks din, packs dout, passes the preset fields through |
| reset_sync | clk_ref | Releases the internal reset (run) on the second clk_ref rising edge after rst_n rises |
| tdc_decode | done, clk_ref | Holding registers, crossing to clk_ref, discard of the first two results, error in eighths of a step |
| tdc_bank | none | Phase state, glitch compensation and 8-bit code of one TDC bank |
| integ_acc | clk_ref | Accumulator, saturation, thermometer and binary DAC outputs |

The start-up sequencer, band and range search, TDC and gain trims, lock detection, reference watch and APB registers are not built yet. Until they are, band, irange, kp, div_sel and tdc_trim follow the preset fields and en is held at 1, which is the manual mode of the register map.

## Normal operation

While rst_n is low, dout shows the preset fields and the preset DAC code, with en = 1. This holds from time zero, before the first clk_ref edge. After run is released, every TDC result is decoded to a signed error e and the accumulator adds ki x e on a clk_ref rising edge.

The TDC loads raw[40:0] into the holding registers on the rising edge of done (raw[41]) and flips a toggle bit. Two register banks alternate, so one result stays in place for two reference cycles. The toggle passes through one synchronising flip-flop on clk_ref, and the next clk_ref rising edge takes the result. The DAC code therefore changes on the second clk_ref rising edge after done, and the latency from done to the DAC update is between one and two reference cycles. The d_cosim smoke test measured 5.93 ns (1.85 cycles) with done 0.5 ns after clk_ref.

The first two results after run rises are discarded, because the first measurements after a restart can be stale or partial. Done pulses that arrive before run rises are ignored.

## Decode

Each bank (start and stop) gives a phase state s from its eight stage bits and a count from its three counter samples A, B and C. The phase state tolerates bubbles: if bit 0 is set, s is the number of ones, otherwise s is 0 for no ones and 16 minus the number of ones for the rest. The count is the ring-cycle count at the instant E at which the stage bits were sampled. It is taken from the three-sample majority table of "Design of a Time-to-Digital Converter with 13-ps/LSB Resolution and 106-ns Range" (section II, Table 1), with the counter step placed by the phase state.

| Samples | Count at E |
|---|---|
| A = B | A |
| A differs, B = C | B - 1 for s in 8..15, else B |
| all three differ | A |

With the sample timing of tdcsample (B and C at 5 and 10 steps after E), the count is exact whenever at most one sample was caught while the counter was changing. The bank code is 16 x count + s (0 to 255), and the error follows from the two codes.

| Figure | Rule |
|---|---|
| d | (stop code - start code) mod 256 |
| magnitude | 0 for d in 0..2 and 240..255, d - 2 for d in 3..142, 140 for d in 143..239 |
| sign | raw[40], 1 when UP came first (speed up) |
| e | +8 x magnitude or -8 x magnitude in eighths of a step, and +1 or -1 when the magnitude is 0 |

## Accumulator

The accumulator has 10 integer and 11 fractional bits. ki (eight fractional bits) times e (in eighths of a step) is exact at that width, so a result of +e and one of -e cancel exactly. With ki = 8, an error of 32 steps moves the code by one LSB, and an in-step result moves it by 1/256 LSB. During reset the accumulator loads the preset code plus one half LSB, and it saturates at 0.5 and 1023.5 LSB. The code is the integer part, so it never wraps and it leaves either rail after about half an LSB of error. The thermometer outputs (therm[i] = code[9:5] > i) and the binary outputs (code[4:0]) are registered together with the accumulator.

## Ports

lanclk_logic has one input vector din[80:0] and one output vector dout[55:0], because vlnggen reorders separate ports.

| din bits | Signal |
|---|---|
| 0 | clk_ref |
| 1 | rst_n |
| 43:2 | raw[41:0] from tdcsample (raw[41] is done) |
| 47:44 | band preset |
| 50:48 | irange preset |
| 60:51 | DAC code preset |
| 65:61 | kp preset |
| 73:66 | ki |
| 75:74 | div_sel preset |
| 80:76 | tdc_trim preset |

| dout bits | Signal |
|---|---|
| 30:0 | therm[30:0] to the DAC |
| 35:31 | bin[4:0] to the DAC |
| 39:36 | band[3:0] |
| 42:40 | irange[2:0] |
| 47:43 | kp[4:0] |
| 49:48 | div_sel (sel1 sel0) |
| 54:50 | tdc_trim[4:0] |
| 55 | en |

The modules inside have these ports.

| Module | Port | Direction | Meaning |
|---|---|---|---|
| tdc_decode | clk_ref, rst_n, raw[41:0] | in | Reference clock, active-low reset, TDC word with done |
| tdc_decode | valid | out | High for one clk_ref cycle when a counted result is ready |
| tdc_decode | error[11:0] | out | Signed error e in eighths of a step |
| tdc_decode | start_code, stop_code, delta, sign, magnitude | out | Decoded fields of the result being taken |
| integ_acc | clk_ref, run | in | Reference clock, high to integrate (low loads the preset) |
| integ_acc | preset[9:0], ki[7:0], valid, error[11:0] | in | Preset code, gain, result from tdc_decode |
| integ_acc | code[9:0], therm[30:0], bin[4:0] | out | DAC code and its decoded form |

## Using the logic in ngspice

Run `make logic` to build build/logic/lanclk_logic.so and build/logic/tdc_decode_cli. The stock vlnggen shim cannot address ports wider than 32 bits, so the build places its own shim (rtl/cosim/verilator_shim.cpp) first on ngspice's source path and then runs vlnggen unchanged.

vlnggen lists the bits of each vector from the MSB down. Position k of the input node list is din[80 - k], and position k of the output node list is dout[55 - k]. The instance below uses one digital node for each bit, named after its signal. The preset fields are tied to d_pullup or d_pulldown nodes, and raw41 is the done bit.

```
.model lanclk_logic d_cosim simulation="build/logic/lanclk_logic.so" delay=10p
alogic [trim_preset4 trim_preset3 trim_preset2 trim_preset1 trim_preset0
+ div_sel_preset1 div_sel_preset0 ki7 ki6 ki5 ki4 ki3 ki2 ki1 ki0
+ kp_preset4 kp_preset3 kp_preset2 kp_preset1 kp_preset0
+ dac_preset9 dac_preset8 dac_preset7 dac_preset6 dac_preset5
+ dac_preset4 dac_preset3 dac_preset2 dac_preset1 dac_preset0
+ irange_preset2 irange_preset1 irange_preset0
+ band_preset3 band_preset2 band_preset1 band_preset0
+ raw41 raw40 raw39 raw38 raw37 raw36 raw35 raw34 raw33 raw32 raw31 raw30
+ raw29 raw28 raw27 raw26 raw25 raw24 raw23 raw22 raw21 raw20 raw19 raw18
+ raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6
+ raw5 raw4 raw3 raw2 raw1 raw0 rst_n clk_ref]
+ [en trim4 trim3 trim2 trim1 trim0 sel1 sel0 kp4 kp3 kp2 kp1 kp0
+ irange2 irange1 irange0 band3 band2 band1 band0 bin4 bin3 bin2 bin1 bin0
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22
+ therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13
+ therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3
+ therm2 therm1 therm0] lanclk_logic
```

Analog signals enter through adc_bridge and leave through dac_bridge. Set every delay in ps, because XSPICE bridges and d_cosim default to 1 ns. The d_cosim smoke test uses these models:

```
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
```

## Command-line decoder

build/logic/tdc_decode_cli runs the RTL tdc_decode on raw words read from standard input, so that the TDC bench decodes exactly as the loop does. Each line holds raw[41:0] as 11 hex digits (bit 41 is ignored, blank lines are skipped). For each word it prints one line of six decimal numbers: start code, stop code, d, sign, magnitude and e in eighths of a step. Any other line makes it print a message on standard error and exit with status 1.

```
$ printf '12220300000\n' | build/logic/tdc_decode_cli
0 34 34 1 32 256
```

## Verification

Run `make test-logic` for the RTL testbenches (Icarus) and the decoder check. It prints each bench as it runs and ends with a count of passed and failed benches. Run `pytest tests/test_logic_cosim.py` after `make logic` for the d_cosim smoke test.

| Bench | Covers | Result |
|---|---|---|
| tb_tdc_decode | all 256 stage patterns, every majority-table row at every phase state where it occurs (10,384 sample sets), every d with both signs, the wrap and the clamp, discard, one result a cycle with done early and late in the cycle | 13,324 checks pass |
| tb_integ_acc | thermometer at every MSB code, saturation at both ends, +e and -e symmetry, in-step resolution | 92 checks pass |
| tb_lanclk_logic | presets from time zero, presets changed in reset, discard, code moving each way from the second edge after done, no unknown output on any cycle | 207 checks pass |
| check_cli.sh | ten words with glitched samples, the wrap and the clamp, five garbled lines | pass |
| test_logic_cosim.py | presets during reset, an error of 32 steps of each sign through d_cosim, and the latency | 2 pass |

`yosys -p "read_slang rtl/*.sv; synth -top lanclk_logic"` maps the design to 1,369 generic cells, 140 of them flip-flops, with no latch.

The path from the holding registers to the accumulator crosses from done to clk_ref. For timing, you must constrain it to one reference period of setup. Its hold margin is the delay from a clk_ref edge to the done of the measurement that edge starts (about 0.4 ns or more), so it must not be timed as an ordinary hold check.
