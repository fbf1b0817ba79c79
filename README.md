# lanclk

lanclk is a hybrid integer-N PLL for the fabric clock of a network-switch network on chip. It multiplies a 312.5 MHz reference by N = 8, 12 or 16 to 2.5, 3.75 or 5.0 GHz. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and −40 to 125 °C.

The proportional path is analog. The PFD's UP and DN pulses steer a trimmed current straight into the control node (vctl) of a current-controlled ring oscillator (ICO), so the in-band phase correction has no quantisation. The integral path is digital. A ring-delay-line TDC with a ring-cycle counter measures each UP/DN interval, and an accumulator in the logic drives a 10-bit current DAC into the same node. Because both paths inject current into one node, the oscillator gain per DAC step also sets the proportional gain.

```
 ref_in -> refbuf -+-> pfd --UP/DN--> prop (kp) -----------------------+
                   |    |                                              v
                   |    +--UP/DN/both--> tdcring + tdcsample --raw--> logic --> dac (10 b) --> vctl --> ico (band, irange) --> restore --> outbuf --> clk_out
                   |                          ^ tdc_trim                 |                                                    |
                   |   bias (pbias, nbias, pico, ptdc) ------------------+                                                    |
                   +-> clk_ref (logic clock)                                                                                  |
 fb <--------------------------------------------- divider  /2 -> 2/3 -> /2 -> /1|/2 <----------------------------------------+
```

RESULTS_TABLE

## Getting started

The project needs the tools of this machine's image: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, Verilator, Icarus Verilog, Yosys, Python 3 with NumPy, pytest and Matplotlib, and `signoff`. `signoff` is the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification's limits. Only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Set up and build everything (the Verilated logic for ngspice's d_cosim, the decoder and the RTL benches):

```
python3 -m pip install -r requirements.txt && make
```

Run the project's own tests and then the whole sign-off:

```
make test
```

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block, and the top level lanclk.sp |
| rtl/ | Synthesisable SystemVerilog of the logic, with the d_cosim shim and the decoder's command line |
| benches/ | ngspice decks and command benches run by `signoff` |
| scripts/ | Measurement scripts used by the benches, and the plot script |
| sim/ | Behavioural stand-ins and their runner, used while the loop was being closed; never in a signed-off deck |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts and the loop deck, RTL benches, test inputs in tests/cases/ |
| doc/ | Plan review, logic guide, design notes of each block |

LOOP_SECTION
