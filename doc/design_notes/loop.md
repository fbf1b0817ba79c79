# Closed loop

The loop bench (benches/loop.py) runs in three steps. Short runs of the oscillator side (bias, ICO, DAC, prop, restorer, divider and output buffer) find the irange, band and DAC code nearest 5.0 GHz and the frequency step of the proportional path, from which kp and ki are set. The oscillator side is then settled for 6 ns at those codes and its node voltages become the initial conditions of the whole deck. A pre-run with the reference held low gives the time of the first feedback edge, and the main run places the first reference edge 200 ps ahead of it.

## Design failures

**Behavioural ICO on d_osc.** The first ICO stand-in used XSPICE's d_osc on the control voltage. It reads its control only at its own edges, so UP pulses of tens of ps were partly lost and the proportional path corrected the phase by a fixed amount per cycle instead of a fixed share. The stand-in now integrates the frequency deviation on a node of its own and makes the clock from time and that phase.

**Two d_cosim libraries in one run.** A behavioural TDC in Verilog for Icarus, next to the Verilated logic, crashed ngspice with a segmentation fault at the first time step (both libraries in one deck; each alone ran). The behavioural loop therefore ran with a TDC stand-in that makes no conversion, which closes the proportional path alone, and the transistor TDC was the first block swapped in.

**No operating point of the whole deck.** The DC operating point failed on the TSPC and latch nodes of tdcsample, on the PFD's reset loop and, now and then, on the beta-multiplier. Every deck of the bench now starts with `uic`. The bias comes from an operating point of the bias alone, and the whole deck starts from the node voltages of the oscillator side settled at the preset codes.

**Capacitors to vdd under uic.** With `uic` and no initial condition on the supply node, a capacitor from pico to vdd was charged as if vdd were 0, so pico started at 1.04 V and the ICO did not start. Every deck sets `.ic v(vdd)` (avdd in the loop deck).

**Ring latched at start.** An initial condition on op0, on0, op1 and on1 alone left the other pairs equal, which is the ring's latched state, and the ICO did not oscillate. The bench now starts the ring mid-wave with every pair apart.

**Enable low at time zero.** The dac_bridge outputs start at 0 V and reach the logic's value about 50 ps later. The 50 ps of en low pulled pbias to the supply and the beta-multiplier fell to its zero-current state, so vctl decayed. Each control port is now fed through 50 kohm, standing for the logic's output resistance, and starts at its preset level.

**Supply node replaced by a parameter.** In the first loop deck the supply node was called vdd, the name of the corner parameter. ngspice's expanded netlist showed `{vdd}` in place of that node on every device below the top level, so the blocks drew no current (i(vdd) read 70 pA, the shunt current). The deck's supply is now avdd, and so are the top level's supply ports.

**Time-step stalls on code bits.** Code bits driven straight from ideal sources stopped the oscillator runs with "Timestep too small" on the band and enable nets. They are now driven through 1 kohm with the top level's 1 fF of wire load.
