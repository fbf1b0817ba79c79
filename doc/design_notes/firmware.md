# Bring-up firmware

The driver in firmware/ starts the sequencer at N with one CTRL write, follows STATUS.state in polls and maps STATUS.error to its own return codes. The bring-up cases run it against the fitted model and the RTL through Verilator DPI (model/bringup.py, model/sv/tb_bringup.sv). The user guide is doc/firmware.md.

## Design failures

**APB tasks cannot be DPI exports.** The first plan exported the testbench's APB read and write tasks to C. Verilator 5.046 rejects timing controls inside DPI-exported tasks ("Unsupported: Timing controls inside DPI-exported tasks"), and an APB access must wait for pclk edges. The firmware therefore runs as a coroutine on its own stack (ucontext, firmware/bench/dpi_bridge.c). Each bus access or testbench request switches back to the testbench, which gets it from the DPI import bringup_step, carries it out on pclk and passes the read data into the next call. The whole run stays on one thread, so it is deterministic.

**Disable and enable merged in the crossing.** Restarting at a new N by clearing CTRL.enable and then setting it with the new n_sel can fail when the two writes come closer than one crossing of the settings word, because cdc_handshake sends only the latest shadow value. The sequencer then sees enable high throughout and keeps the old divide ratio. The driver writes enable, n_sel and restart in one word instead, and restart is a toggle that the sequencer sees once.

**Stale state after the restart.** STATUS can show the state from before the restart (for example Range) for a few reads after the write, which a strict order check took as the sequencer going back. States now count only from the first Idle or Bias read after the write.
