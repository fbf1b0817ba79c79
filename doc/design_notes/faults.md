# Faults

The faults check of `signoff run` plants each patch in tests/faults/ in a copy of the project and reruns the row that the entry names in signoff/lanclk.toml at every corner. The row must pass on the clean tree and print a figure outside its limit on the copy. Each patch begins with lines that call it a deliberate test bug and say what it changes. You apply one by hand with `patch -p1` from the project's root.

| Patch | Slip | Row | Clean | With the fault |
|---|---|---|---|---|
| prop_source_half | source mirror output of the proportional path drawn with 8 fins against its 16-fin diode | bandwidth_n8 | 5.817 MHz | 8.885 MHz |
| tdc_bias_cap | ptdc filter capacitor in the bias block entered as 2p instead of 200f | bias_settle | 20.5 ns | 159.4 ns |
| therm_off_by_one | DAC thermometer decode in integ_acc compares msb >= i instead of msb > i | logic_bench | 0 | 82112 |

The clean and faulted figures in the table are from tt. The clean runs used the tree of commit 8300899 or a later commit of this branch, which changes no product file. The faulted runs used a copy of the same tree with the patch of commit b77637d applied.

## Proportional source at half size

The gain trim sets kp from a count with force_up held, so it measures the UP (source) side of the proportional path alone. By the trim equations (the Gain trim section of the loop logic document), a slip that scales the source and the sink together is trimmed out, and so is a DAC step error, because ki is set from the measured DAC gain. A source mirror drawn at half its diode's size is not. The trim sees half the UP step, sets about twice the kp, and the DN side, which was right, then steps twice as far as planned. The loop's alpha is the mean of the UP and DN steps, so it rises by about half and the bandwidth rises with it.

The per-cycle equations in the model bench (the Loop equations section of the loop model document) give the size of the move before any simulation. With beta near 1.1e-3, alpha 0.10 gives 5.8 MHz and alpha 0.15 gives 8.5 MHz against the 8 MHz limit. At N = 8 kp stays below its limit of 31 at every corner, so the row takes the whole move there. At N = 12 and 16 at ss the doubled kp would pass 31 and is clipped, which hides part of the fault.

The model bench at tt showed it:

| Figure | Clean | With the fault |
|---|---|---|
| prop_up_mhz_per_kp | 40.47 | 21.42 |
| prop_down_mhz_per_kp | 42.64 | 42.64 |
| kp at N = 8, 12, 16 | 5, 10, 15 | 10, 18, 26 |
| alpha at N = 8 | 0.1005 | 0.1574 |
| bw_n8_mhz | 5.817 | 8.885 |
| bw_n12_mhz | 5.985 | 8.253 |
| bw_n16_mhz | 5.73 | 7.514 |

`signoff sim signoff/lanclk.toml model --corner tt -j 1 --out build/sim_model_fault` (model around the logic's RTL, fitted to schematic block runs, 7.0 CPU minutes).

## TDC bias filter capacitor

Ctdc holds the ptdc gate line, a diode-connected stack. Entered with the value of the pico filter capacitor (2 pF, ten times 200 fF) it slows the TDC current's settling after en rises. The sequencer's bias wait of 64 ns is set from the measured settling, so the slip would let the TDC calibrate on a ring whose bias is still moving.

| Corner | Clean (ns) | With the fault (ns) |
|---|---|---|
| tt | 20.5 | 159.4 |
| ss | 29.9 | 256.0 |
| ff | 15.3 | 103.9 |

`signoff sim signoff/lanclk.toml biasstart --corner CORNER -j 1 --out build/sim_b1_CORNER` at tt, ss and ff (schematic, about 15 s a corner). The faults check gave the same three figures.

## Thermometer decode off by one

With msb >= i one more thermometer cell is on than the five code MSBs ask for, so below code 992 the DAC output runs 32 codes above the accumulator's code. The loop still locks, because the integral path takes up the offset. The logic's own assertion that therm and bin add up to the DAC code fails on every clk_ref edge with run high (for example "therm and bin give 544, code is 512"), and the logic bench counts 82112 failures over its cases.

`signoff sim signoff/lanclk.toml logic -j 1 --out build/sim_logic_fault` (logic with the model, RTL, 35 runs, 1.45 CPU minutes).
