# Bring-up firmware

The lanclk driver is a small C library in firmware/ that starts the PLL and watches it through the APB registers. It reads and writes registers only, through two functions that you provide for your platform, and it keeps no state between calls. The sequencer in the logic does the calibration, search and trim by itself (Start-up sequence in the loop logic guide), so the driver's job is to start it at the right N, follow STATUS.state through its states with a bounded number of polls, and turn STATUS.error into a return code.

Build it with any C11 compiler. The project builds it with `gcc -O2 -std=c11 -Wall -Wextra -Werror`.

| File | Content |
|---|---|
| firmware/lanclk_regs.h | Register offsets, field masks, sequencer states and the IP's error codes |
| firmware/lanclk.h | Return codes, poll budgets and the calls below |
| firmware/lanclk.c | The driver |
| firmware/bench/ | Bring-up cases and the DPI bridge for the model testbench (not part of the driver) |
| firmware/tests/test_lanclk.c | Driver tests against a register model in C |

## Bus access

You must supply these two functions. Offsets are byte addresses from the base of the lanclk APB slave.

```c
uint32_t lanclk_read(uint32_t offset);
void lanclk_write(uint32_t offset, uint32_t value);
```

## Calls

| Call | What it does | Returns |
|---|---|---|
| `lanclk_power_up()` | Reads LOCK_CFG, CTRL and STATUS after reset and checks the reset values (LOCK_CFG 0x4042, CTRL.enable set, manual mode off, no unused bit set); writes nothing | OK, RESET, RATIO (n_sel 3 strapped), REF_LOST |
| `lanclk_start(ratio, polls, trace)` | Writes CTRL once with enable, n_sel and restart, then polls STATUS until Acquire or Locked | OK, ARGUMENT, TIMEOUT, SEQUENCE, REF_LOST or the halt's code |
| `lanclk_wait_lock(polls, trace)` | Polls STATUS until Locked with STATUS.locked set | OK, TIMEOUT, SEQUENCE, REF_LOST or the halt's code |
| `lanclk_bring_up(ratio, trace)` | `lanclk_start` with LANCLK_START_POLLS, then `lanclk_wait_lock` with LANCLK_LOCK_POLLS | as above |
| `lanclk_check()` | One STATUS read in lock | OK, REF_LOST, DRIFT, SEQUENCE (not locked) or the halt's code |
| `lanclk_recover(polls, trace)` | Polls until the reference is back, then until lock with error 0 | OK, TIMEOUT or the halt's code |
| `lanclk_disable()` | Clears CTRL.enable, keeping n_sel | OK |
| `lanclk_ratio_code(ratio)` | n_sel of N = 8, 12 or 16 | 0, 1, 2 or ARGUMENT |
| `lanclk_map_error(code)` | Return code of a STATUS.error value | table below |
| `lanclk_result_name(result)` | Short name of a return code, for logs | string |

`ratio` is N itself (8, 12 or 16). `trace` may be NULL. If given, it receives the number of polls, the last STATUS word and the states seen in order (up to 16). `lanclk_bring_up` keeps one trace across both of its steps.

Every wait is counted in STATUS polls, never in time, so its length depends on your bus. In the model testbench one poll takes 30 ns (three pclk cycles at 100 MHz), and the budgets of 400 polls give 12 us for the search and trim and 12 us for lock, against a lock time under 3 us. Pass a larger budget if your bus polls faster.

## Return codes

| Code | Name | Meaning | From STATUS.error |
|---|---|---|---|
| 0 | LANCLK_OK | Done | 0 |
| -1 | LANCLK_ERR_ARGUMENT | N other than 8, 12 or 16, nothing written | |
| -2 | LANCLK_ERR_RESET | A register read other than its reset value at power-up | |
| -3 | LANCLK_ERR_TIMEOUT | The poll budget ran out | |
| -4 | LANCLK_ERR_SEQUENCE | The sequencer went back a state, entered Manual, or is not locked when it should be | |
| -5 | LANCLK_ERR_NO_BAND | No band reaches the target (Halted) | 1 |
| -6 | LANCLK_ERR_TRIM | TDC calibration or gain trim out of range (Halted) | 2 |
| -7 | LANCLK_ERR_REF_LOST | Reference lost or missing (STATUS.ref_lost) | 3 |
| -8 | LANCLK_ERR_RATIO | n_sel 3 (Halted) | 4 |
| -9 | LANCLK_ERR_DRIFT | Drift beyond the last band in lock, the loop keeps tracking | 5 |
| -10 | LANCLK_ERR_NO_COUNT | Feedback count missing (Halted) | 6 |
| -11 | LANCLK_ERR_UNKNOWN | Halted with error 0, or error 7 | 0 in Halted, 7 |

## Bring-up order

1. Release the reset of the IP (rst_n and presetn) with the reference running. With CTRL.enable at its reset value of 1 the sequencer starts at once at the strapped N.
2. Call `lanclk_power_up()`. Anything but OK means the wrong block, a strapped manual mode or a missing reference.
3. Call `lanclk_bring_up(N, &trace)`. The single CTRL write restarts the sequencer at N, whatever it was doing, and the call returns OK once STATUS shows Locked with the lock flag. clk_en rises with the first lock.
4. Poll `lanclk_check()` as often as your system needs. On LANCLK_ERR_REF_LOST, restore the reference and call `lanclk_recover()`. The loop restarts acquisition from the frozen DAC code, and error 3 clears at the next lock. LANCLK_ERR_DRIFT means that the loop is still locked at the edge of the last band.
5. A halt (NO_BAND, TRIM, RATIO, NO_COUNT) holds until you call `lanclk_bring_up()` again, which restarts the sequence.

Note that `lanclk_start()` restarts with one write of enable, n_sel and CTRL.restart. A write that clears enable followed at once by one that sets it can reach the clk_ref side as a single word, because the crossing sends only the latest value, and then the sequencer never sees the disable. For the same reason STATUS can show the state from before the restart for a few cycles, so the driver counts states only from the first Idle or Bias it reads.

## Bring-up against the model

`python3 model/bringup.py tests/cases/model_params_tt.args` (or `make test-bringup`) compiles the driver and the cases in firmware/bench/ with gcc, builds model/sv/tb_bringup.sv with Verilator around the real-number model and the RTL, and runs each case in its own simulation with the fitted parameters of that file. The model bench runs the same cases at its own corner with the parameters it has just fitted and prints `bringup_failures`, the sum of every case's failed checks, the logic's assertion failures and refused APB accesses. A case that does not reach its end, or a build that fails, stops the bench with an error instead of a count.

The testbench carries out the firmware's requests (APB read, APB write) on pclk at 100 MHz against the apb port of lanclk_logic. The cases reach the testbench's own controls (stop and restart the reference, wait, read the time, the feedback frequency and the clk_en, pfd_en and div_sel pins) through separate calls in firmware/bench/environment.h that the driver never uses. An unreachable target is made through the model's ICO scale, a quarter beyond the end of the band bank as in the logic bench.

| Case | Run | Checks |
|---|---|---|
| lock_n8, lock_n12, lock_n16 | power-up and bring-up at N | power-up OK, bring-up OK, states 1 to 7 seen in order, CTRL reads enable and n_sel, after 1 us in lock `lanclk_check` OK, clk_en high, div_sel right, feedback within 1000 ppm of the reference over 64 edges |
| ref_loss | lock at N = 16, reference stopped | REF_LOST within 20 polls, STATUS error 3 with locked low, pfd_en low, still REF_LOST 400 ns later, recovery OK after the reference returns, then the lock checks again |
| no_band_fast_n8, no_band_slow_n16 | lowest band 25 % above the target at N = 8, highest 25 % below it at N = 16 | power-up OK, bring-up returns LANCLK_ERR_NO_BAND, STATUS Halted with locked low, clk_en low |

`make test-firmware` runs the driver tests (`make test-driver`, 9 tests of the return codes, the restart write, the stale state after a restart, the time-outs in polls, halts with each error, lock, drift and recovery against scripted STATUS words) and the tt bring-up (`make test-bringup`). tests/test_bringup_bug.py applies a deliberate driver bug from tests/cases/ to a copy of the tree and checks that the two unreachable-target cases count it.

## Results

The model bench (`signoff sim signoff/lanclk.toml model --corner C -j 1`, model figures around the RTL) gave bringup_failures 0 at tt (commit 98d29d4), ss and ff (commit 54fdd4f, the same bench and firmware code). Every case passed every check. The times are from the release of reset, and each poll is one APB read of 30 ns.

| Case | tt | ss | ff |
|---|---|---|---|
| lock_n8, lock time and polls | 2.425 us, 77 | 2.395 us, 76 | 1.945 us, 61 |
| lock_n12 | 1.945 us, 61 | 2.425 us, 77 | 2.335 us, 74 |
| lock_n16 | 2.485 us, 79 | 2.545 us, 81 | 2.185 us, 69 |
| ref_loss, loss seen after / relock after | 88 ns / 0.87 us | 87 ns / 0.93 us | 89 ns / 0.84 us |
| no_band_fast_n8, no_band_slow_n16 | NO_BAND after 26 polls, states 1 2 3 4 9 | same | same |

The bring-up added 0.29, 0.31 and 0.34 CPU minutes to the bench at tt, ss and ff, nearly all of it in compiling the testbench. The six simulations take under a second together.
