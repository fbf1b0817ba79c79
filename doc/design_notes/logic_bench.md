# Logic bench

The logic bench closes the loop around the real RTL (every file in rtl/) and the real-number model (model/sv), compiled together with Verilator's timing support. The testbench, model/sv/tb_logic.sv, instantiates lanclk_model, drives the reference, pclk and the APB port, and checks each case itself. benches/logic.py builds it, runs every case as its own process with the fitted parameters of one corner, and prints the figures and `failures`, the number of failed checks plus the assertion failures that lanclk_checks and the register crossings count. The bench has no process corner. The model parameters at tt, ss and ff come from tests/cases/model_params_{tt,ss,ff}.args.

You run it with

```
signoff sim signoff/lanclk.toml logic
```

Each run leaves its log in the bench folder as NAME.log, with the plusargs on the first line, a trace line at every sequencer state change, one `figure` line per figure and one `miss` line per failed check. A run that stops before its summary, or whose log is garbled, counts as one failure, and the bench then exits with an error after printing its figures.

## Cases

| Run | Corner | Stimulus | Checks |
|---|---|---|---|
| cold_C_nN | tt, ss, ff | cold start at N = 8, 12, 16 | lock within 3 us of reset release, clk_en low until lock and high after it, mean frequency over 256 fb cycles within 0.1 %, DAC code between the hop thresholds (51 to 972), kp and ki above zero, calibrated period 152 to 168 steps |
| sweep_C | tt, ss, ff | TDC ring speed scaled in 40 geometric steps from the speed that reads 160 at the fastest setting to the speed that reads 160 at the slowest | no error, reading 152 to 168 steps, the chosen setting never faster than the previous one on a faster ring (sweep_worst_pct is the reading's largest offset from 160, sweep_model_worst_pct the model's own at the chosen setting) |
| midway_C_nN | tt, ss | ICO scale set so the target lies midway, in log frequency, between the two bands that the search ends on | as the cold start, so the DAC code is between the hop thresholds |
| cal_fail_slow, cal_fail_fast | tt | ring 0.8 x too slow to read 152 at its fastest setting, or reading 200 steps at its slowest | error 2, Halted, clk_en and locked low, held for 100 cycles |
| no_band_fast_n8, no_band_slow_n16 | tt | lowest band 25 % above the target, or highest band 25 % below it | error 1, Halted, clk_en and locked low |
| ref_loss | tt | reference held low for 1 us in lock at N = 16 | pfd_en low within 20 fb cycles, locked low, error 3 and STATUS showing the loss, DAC code unchanged, relock within 3 us with error 0 |
| no_ref | tt | no reference for 2 us after reset, then a reference | error 3 with en, locked and clk_en low, lock within 3 us of the reference |
| fb_stop_stateS | tt | ICO stopped in state 3, 4, 5 or 7 | error 6 and Halted, clk_en low, lock within 3 us after CTRL.restart with the ICO running |
| swing_tt_nN, swing_ss_midway_n16 | tt, ss | temperature swing in lock (below) | no error other than 5 at an end band, clk_en high, lock at the end |
| swing_wide_ss_midway_n16 | ss | the same swing with three times the drift | as above |
| restart_n16_to_n12 | tt | CTRL.restart with n_sel 1 written in lock at N = 16 | locked and clk_en low, div_sel never 0 or 3, lock within 3 us at N = 12 with the cold-start checks |
| registers | tt | APB traffic during start-up and lock at N = 16 | reset values, STATUS and DAC reads never showing a value the field did not hold in the last 300 ns, read-back of every code, pslverr on refused accesses, manual-mode writes, DAC load, leaving manual mode to N = 12 with div_sel never 0 or 3, restart and relock |

A reading is a whole count, so a ring one step short of 152 (151.4 steps at the setting chosen) can still read 152. The sweep accepts a model value down to 151 and up to 169 steps for that reason.

The temperature swing multiplies the ICO's scale by the oscillator side's measured drift with codes held, -2.4 % at -40 C and +2.7 % at 125 C against 25 C at tt, linear in between. After lock at 25 C the swing runs to 125 C, then to -40 C and back to 125 C, each 165 C leg in 10 us (3125 reference cycles). The figures are the band hops, the reference cycles out of lock, the largest single fb-period deviation from 3.2 ns and the DAC code range.

## Model hooks

The testbench writes two groups of model variables by hierarchical reference, the ring rates dut.tdc.rate0 to rate3 (sweep) and the ICO's dut.ico.scale (swing and stopped feedback), and reads dut.tdc.trim_slope. It reads the sequencer state, ki, calibrated period and the assertion count inside lanclk_logic. A rename of any of these stops the build.

## Findings

The figures below are from the logic bench (logic with the model).

### STATUS reads locked with the reference gone

With the reference held low in lock, STATUS read 0xF7 after 200 ns: error 3 and ref_lost set, but locked 1 and state 7. The locked and state bits come back from clk_ref through the read-back handshake, and with clk_ref stopped that word is never renewed. The locked output itself fell within 70.5 ns. A fix is to clear STATUS.locked in apb_regs while its reference flag is set.

### Restart halting with error 2

A CTRL.restart written in lock at N = 16 took the sequence back through the bias wait to calibration, where no TDC result arrived, and the 16-cycle timeout halted it with error 2 54 ns later (restart_n16_to_n12). Leaving manual mode after a DAC write of 300 halted the same way, and so did a second restart from the halt (registers). The trace shows the cause. The sequencer returns to idle on a clk_ref edge, and that reference edge still sets UP and starts a TDC conversion. en and pfd_en fall on the same edge, so the ICO stops, no fb edge follows and the PFD never raises both. The model's TDC then stays busy and ignores every calibration edge. Delaying pfd_en by 50 ps in a local copy of the model changed nothing, because en still stops the ICO. The same edge order exists in the circuit, so whether tdcsample also stays blocked when its stop never comes decides whether this is a model or a circuit fault. Either the sampler must drop a pending start when tdc_cal rises or en is low, or the sequencer must hold en and pfd_en until the conversion in flight has ended.

### Stopped ICO in lock

With the ICO stopped 5 cycles after lock (fb_stop_state7), locked, clk_en and error stayed at 1, 1 and 0 for the whole 3.2 us that the case waits. In lock nothing counts fb. ref_watch is clocked by fb itself, and lock_detect sees no result because the TDC never gets its stop. The earlier states halt with error 6 in 92.8 ns (states 3 and 4) and 201.6 ns (state 5). A fix is a watch of fb from clk_ref in Acquire and Locked, for example the fb_count timeout run continuously, that clears locked and sets error 6.

### Calibration range with equal ring rates

The fitted ring rates are the same at every coarse range in all three parameter files, so the coarse range has no effect in the model. With equal rates a reading one step lower at the next range is taken as a wrap, and the calibration ends at range 0, 1, 2 or 3 at random for the same speed. The sweep still passes, but it does not exercise the coarse range until the model bench fits each range.
