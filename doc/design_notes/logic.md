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
