# Faults

The faults check of `signoff run` plants each patch in tests/faults/ in a copy of the project and reruns the row that the entry names in signoff/lanclk.toml at every corner. The row must pass on the clean tree and print a figure outside its limit on the copy. Each patch begins with lines that call it a deliberate test bug and say what it changes. You apply one by hand with `patch -p1` from the project's root.

| Patch | Slip | Row | Clean | With the fault |
|---|---|---|---|---|
| prop_source_half | source mirror output of the proportional path drawn with 8 fins against its 16-fin diode | bandwidth_n8 | 5.817 MHz | 8.885 MHz |
| tdc_bias_cap | ptdc filter capacitor in the bias block entered as 2p instead of 200f | bias_settle | 20.5 ns | 159.4 ns |
| therm_off_by_one | DAC thermometer decode in integ_acc compares msb >= i instead of msb > i | logic_bench | 0 | 82112 |

The clean and faulted figures in the table are from tt. The clean runs used the tree of commit 8300899 or a later commit of this branch, which changes no product file. The faulted runs used a copy of the same tree with the patch of commit b77637d applied.

## Proportional source at half size

The gain trim sets kp from a count with force_up held, so it measures the UP (source) side of the proportional path alone. By the trim equations (the Gain trim section of the loop logic document), a slip that scales the source and the sink together is trimmed out, and so is a DAC step error, because ki is set from the measured DAC gain. A source mirror drawn at half its diode's size is not. The trim sees half the UP step and raises kp by up to twice (5 to 10 at tt, 4 to 7 at ff, for N = 8), and the DN side, which was right, then steps that much further than planned. The loop's alpha is the mean of the UP and DN steps, so it rises (0.1005 to 0.1574 at tt) and the bandwidth rises with it.

The per-cycle equations in the model bench (the Loop equations section of the loop model document) give the size of the move before any simulation. With beta near 1.1e-3, alpha 0.10 gives 5.8 MHz and alpha 0.15 gives 8.5 MHz against the 8 MHz limit. At N = 8 kp stays below its limit of 31 at every corner, so the row takes the whole move there. At ss the kp for N = 12 and 16 reaches 31 and is clipped, which hides part of the fault.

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

The row fails at tt and ss. At ff the trim's rounding gives kp 7 rather than 8 and the bandwidth stays just inside the limit.

| Corner | kp_n8 clean | kp_n8 with the fault | bw_n8_mhz clean | bw_n8_mhz with the fault |
|---|---|---|---|---|
| tt | 5 | 10 | 5.817 | 8.885 |
| ss | 9 | 15 | 6.416 | 8.284 |
| ff | 4 | 7 | 6.061 | 7.792 |

The clean figures are from `signoff sim signoff/lanclk.toml model --corner CORNER -j 1` at each corner. The figures with the fault at ss and ff are from the faults check (below), whose tt figures equal those of the run above.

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

## Faults check

`signoff run signoff/lanclk.toml --only faults -j 3` at commit b77637d took 23.3 minutes of wall time (25.4 CPU minutes). It ran each fault's row in its own copy (model at tt, ss and ff one after the other, biasstart at the three corners, the logic bench once) and found each row out of its limit:

| Fault | Result | Time |
|---|---|---|
| prop_source_half | bandwidth_n8 8.885 MHz at tt, 2 of 3 corners outside | 1395 s |
| tdc_bias_cap | bias_settle 256.036 ns at ss, 3 of 3 corners outside | 28 s |
| therm_off_by_one | logic_bench 82112 at tt | 81 s |

The same check also starts a clean run of the spec with no item filter at one core, which began with the osc bench. That run was stopped after about a minute, because it covers every bench rather than the three rows, so the check ended with an error for every fault (exit status 143 of the clean run) and no verdict on the clean side.

## In the CI run

The clean-clone CI run of commit bd178e7 (`bash .ci/run`, `signoff run signoff/lanclk.toml` whole, 8 cores) caught all four faults (faults 4 of 4, 1237 s). The clean side of each came from that run's own spec check.

| Fault | Caught by | Figure with the fault | Run time of the faulted row |
|---|---|---|---|
| prop_source_half | bandwidth_n8 | 8.885 MHz at tt, 7.792 to 8.885 over the corners, two outside | 735 s |
| tdc_bias_cap | bias_settle | 103.9 to 256.0 ns, all three corners outside | 12 s |
| therm_off_by_one | logic_bench | 82112 | 26 s |
| route_iterations | logic_route | 215 violations | 1235 s |

The layout fault sets the faults check's time, because it runs the whole flow again.

The clean-clone CI run of commit 7d3fcb8 caught all four faults again (faults 4 of 4, 1024 s).

The clean-clone CI run of commit 49c2c39 caught all four faults (faults 4 of 4, 428 s). The bias fault is now bias_amp_swap (the bias core's mirror amplifier with its inputs swapped, caught by bias_settle) and the layout fault done_clock_bit (the done clock on raw[40] instead of raw[41] in the flow's constraints, caught by logic_unconstrained after the floorplan, where the flow bench stops, 84 endpoints in the run of the flow design notes). Their reruns took about 16 CPU minutes in all: the model bench at three corners for prop_source_half 11.8, the biasstart bench for bias_amp_swap 2.4, the flow bench for done_clock_bit 1.6, and the logic bench for therm_off_by_one under 1.
