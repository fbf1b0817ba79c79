# Loop logic design notes

Figures in these notes come from RTL simulation, which has no corner.

## Ports wider than 32 bits through vlnggen

The first vlnggen build of lanclk_logic failed to compile. The stock shim expects four arguments in each port entry and sets a bit by shifting an int, but Verilator declares din (81 bits) as a wide array with a word count as a fifth argument and dout (56 bits) as a 64-bit word, where an int shift wraps after bit 31.

The build now places its own shim (rtl/cosim/verilator_shim.cpp) first on ngspice's source path, so vlnggen itself runs unchanged. The shim addresses each bit by word and keeps vlnggen's node order (MSB first). The d_cosim smoke test reads every preset field back through it.

## vlnggen arguments and library name

ngspice took the Verilator option -Wall for one of its own and vlnggen produced nothing. The Verilator options are now passed after `--`. vlnggen names the library after a .v source, and with .sv sources it wrote a file called ".so", so the make fragment copies whatever library vlnggen made to build/logic/lanclk_logic.so.

## Output delay of d_cosim

In the first smoke run the DAC code moved 1 ns after the clk_ref edge that should have moved it, because d_cosim delays its outputs by 1 ns unless told otherwise. The model line now sets delay=10p. With that, the smoke test measured 5.93 ns (1.85 reference cycles) from done to the DAC code change (d_cosim smoke test, RTL).

## Reset from time zero in Icarus

With rst_n low from time zero and no edge on it, no asynchronous reset fired. dout showed unknown DAC bits until the first clk_ref edge, and the toggle of the holding registers stayed unknown, so after release no result was ever taken and the code stayed at the preset of 500 (tb_lanclk_logic, RTL).

The accumulator is now gated by rst_n directly, so it shows the preset from time zero. The decoder is reset by the synchroniser flip-flop instead, whose first clk_ref edge in reset gives the done domain a real reset edge. tb_lanclk_logic now checks for unknown outputs on every cycle and passes its 207 checks.

## Saturation at the top of the code

The accumulator first saturated at the largest value it could hold (1023 plus 2047/2048), so the code left the top rail after 1/2048 LSB of error but needed half an LSB to leave the bottom (tb_integ_acc, RTL). Both rails are now at half an LSB above a whole code (0.5 and 1023.5), like the value loaded at reset, and tb_integ_acc checks both ends.

## Icarus crash in a testbench

Icarus 13 crashed at time zero with a segmentation fault when a testbench task used a queue inside fork and join. The checker of that test now runs in an always block with a fixed array, and tb_tdc_decode passes its 13,324 checks.

## Input vector of the d_cosim wrapper

The input fields of the wrapper (clock, reset, raw, fb, count and the nine straps) add up to 86 bits, two more than the total given with the interface list of this round. The wrapper follows the field list and order, so din is [85:0] and dout is [62:0]. A deck written for 84 input nodes will not match it.

## Unknown outputs without a clock in the fb and count domains

In automatic mode en is low during reset, so fb and the count tap do not run. With rst_n low from time zero and no edge on it, Icarus never ran the asynchronous resets of ref_watch and fb_count, and pfd_en showed unknown through the ref_lost gate (tb_lanclk_logic, RTL). A real asynchronous reset is level-sensitive, so the design is unchanged. The benches and the reset test now drive rst_n from unknown to low, as a power-on reset does, which gives Icarus the edge. The reset test keeps fb and the count tap still.

The error output also showed two unknown bits at time zero, from the pclk watch of the reference before its first pclk edge (reset bench, RTL). That term is now gated by rst_n, and the reset bench reads 0 unknown bits at time zero as well as after reset.

## False unknowns from $isunknown in Icarus

Icarus 13 returned true from $isunknown on a concatenation of 37 known bits (a 31-bit, a 5-bit and a 1-bit signal), so the range check in lanclk_checks fired on every cycle of the search in tb_startup_seq. The check now tests the reduction XOR of the same bits against x, which Icarus and Verilator both evaluate correctly.

## Destination check of the handshake

The first destination check of cdc_handshake compared the word it had taken with the source word one destination edge later. With the read-back link sending continuously, the source had already loaded the next word, and the check fired 67 times in tb_apb_regs with no mixed word taken (RTL). The destination check now requires that a request is open whenever a word is taken, and the source check that the word does not change while the request is open.

## Tool limits met in the RTL

Verilator read a comment line that began with the word Verilator as a pragma and stopped with BADVLTPRAGMA, so that comment was reworded. Icarus 13 has no inside operator and no assignment pattern for a packed struct, and it treated an enum constant from a package as an implicit wire when used in a port expression, so those are written with plain comparisons, field assignments and a named signal.

## Band and DAC code changing on different edges

As first written, a band hop changed the band on the edge where the sequencer decided it, while the accumulator took its new code one edge later. For one reference period the ICO ran a whole band step (6% in the behavioural loop) off, a phase kick of about one output cycle at N = 16. The fault was found by reading the code, not by a failing run. The band is now held for one edge and applied on the edge where the accumulator loads. With that, tb_sequence holds lock through a hop while the oscillator drifts 13% over 28.8 us (worst phase error 60 ps, logic with a behavioural loop).

## DAC code on entering manual mode by register

When CTRL.manual was set during the bias wait, the DAC code came up at 512 instead of the DAC register's 500 (tb_startup_seq, RTL). The sequencer raised the accumulator's run on the same edge that it loaded the register value into its preset, so the accumulator had already taken the old preset. Entering manual mode now always loads the accumulator with the DAC register, and the bench checks the code on entry.

## STATUS showing lock with the reference gone

With the reference held low in lock, the logic bench read STATUS as 0xF7, with ref_lost and error 3 but also locked and state 7 (logic with the model). The locked and state bits come from the read-back handshake, which is clocked by clk_ref and stops with it, so the last word stays on show. STATUS.locked is now cleared in the pclk domain while the pclk reference flag is set. The multi-bit fields still cross only through the handshake. tb_apb_regs now reads STATUS with the lock shown and the reference stopped and expects locked low. It failed on the earlier RTL (STATUS 0xF6) and passes now.

## Stopped ICO kept the lock flag

With the ICO stopped in lock, locked, clk_en and error stayed 1, 1 and 0 for the whole 3.2 us of the logic bench case. Nothing counted fb in Acquire or Locked, and lock_detect sees no result once the TDC gets no stop. The sequencer now starts fb_count back to back in Acquire and Locked and halts with error 6 on its time-out. tb_sequence stops its behavioural ICO in lock and saw error 6, locked and clk_en low after 0.058 us (RTL with a behavioural loop). The earlier RTL kept lock for the 1000 cycles that the bench waits. In the logic bench the case gave error 6 after 86.4 ns (logic with the model).

## Calibration halting after a restart from lock

A restart from lock, or leaving manual mode, halted in calibration with error 2 in the logic bench. The sequencer drops en and pfd_en on a clk_ref edge that also starts a TDC conversion, and no fb edge follows to stop it. The model's TDC then stays busy and ignores the calibration edges. The sampler on transistors ends such a conversion on the next reference edge once cal is high, so one stale result can arrive early in cal mode.

Calibration now takes results only after tdc_cal has been high for two full reference periods, and when 16 cycles pass with no result it drops tdc_cal for a cycle and starts again from range 0 and trim 0, once. A second time-out still gives error 2, as does a ring that cannot read 152 to 168 steps. tb_sequence covers a TDC that returns no calibration result until cal mode restarts (error 2 on the earlier RTL, lock now) and a stale result in the first cycle of cal mode. The stale result passed on the earlier RTL as well, because the decoder's two-result discard and the sequencer's two skipped results already absorb it, so that case guards the new age rule rather than showing a fault.

With the present model the three restart cases of the logic bench (restart_n16_to_n12, registers, fb_stop_state7) still halt with error 2 after the retry, because the model's TDC never ends the pending conversion. A local copy of the model whose TDC ends a pending conversion on the next reference edge in cal mode was built with this RTL in a scratch folder, outside the bench. The three cases, ref_loss, cold_tt_n16 and both cal_fail cases then ran with no miss (logic with the model, tt parameters). With that model the earlier RTL also passed the two restart cases, so the stale result alone did not halt it, and only its fb_stop_state7 missed (no error 6 in lock). The age rule and the retry are kept as margin for a sampler that ends the pending conversion later.
