# Bring-up driver

The bring-up driver starts `ferry_ctrl` from software. It sets the reference timeout for your bus, keeps the calibration that reset started when its KCAL is already right and otherwise writes KCAL for the reference frequency and restarts calibration, then waits for lock. Afterwards it keeps the loop locked by restarting calibration after a loss, and it relocks with a new KCAL when you change the reference. It is plain C11 with no dynamic allocation. The register map, the error codes and the calibration itself are described in Calibration and lock control.

The driver reaches the block and the time only through three functions that your platform provides:

```c
uint8_t reg_read(uint32_t address);
void reg_write(uint32_t address, uint8_t value);
uint32_t ferry_time_us(void);
```

The address is the APB register address (0x00 to 0x0F) and every register is 8 bits wide. `ferry_time_us` returns a free-running count of microseconds, which may wrap at 2^32. On an embedded target you link `ferry_driver.c` with your own three functions. For a host program, `ferry_access.c` implements them over three function pointers that you set once with `ferry_set_access(read, write, time)`, which is how the bench drives the RTL through ctypes. With any pointer missing, every read returns zero and the driver reports no device before it starts a wait.

## Building

The driver must build cleanly with warnings as errors:

```
gcc -O2 -Wall -Wextra -Werror -std=c11 -fPIC -shared driver/ferry_driver.c driver/ferry_access.c -o libferry_driver.so
```

You run `make driver` to build the library into `build/driver/lib` and run the bench against the logic.

## Time base

Every wait is bounded by a budget in microseconds, `budget_us`, so its length does not depend on the bus speed. A wait reads STATUS (and ERROR when STATUS.cal_error is set) until its condition holds, and gives up at the first poll that finds more than `budget_us` passed on `ferry_time_us` since the wait began. With a clock that counts whole microseconds, a wait that runs out has therefore lasted between `budget_us` and `budget_us` + 1 µs, plus one poll. The stop wait and the lock wait each get the whole budget. Calibration and lock take up to 6 µs from the call, so a budget of 20 µs leaves room at every corner and reference.

## Reference timeout

The bus-side reference monitor raises error 4, and opens the loop, when no reference beat arrives within REFTIMEOUT bus cycles. A beat comes every 8 reference cycles, so the reset value of 16 bus cycles is shorter than one beat for a bus above 400 MHz at 200 MHz. The driver is told the bus frequency and writes

REFTIMEOUT = ceil(32 · f_bus / f_ref),

which covers four beats (16 at 100 MHz and 200 MHz, 96 at 600 MHz and 200 MHz). It refuses a bus that is not faster than a quarter of the reference, which the monitor needs, and a bus for which REFTIMEOUT would exceed 255 (above 1.59 GHz at 200 MHz), with `FERRY_BAD_BUS`. The driver writes REFTIMEOUT before it stops or checks anything else. Note that until then a bus above about 400 MHz at 200 MHz (500 MHz at 250 MHz) sees a running reference as lost, so error 4 is raised and the logic restarts calibration over and over. The bring-up clears the error and restarts calibration once REFTIMEOUT is right (case `late_start_fast_bus`), but lock then comes only about 5 µs after the call, so call `ferry_bring_up` soon after reset on such a bus.

## Register use

| Register | Read | Written |
|---|---|---|
| ID | Checked against 0xF3 before any other access to the block | Never |
| CTRL | Checked for run and auto_relock alone before a running calibration is kept | 0 to stop, 0x03 (run and auto_relock) to start |
| STATUS | Polled in every wait | 1 to bit 1, which clears lost, at every start |
| ERROR | When STATUS.cal_error is set | 0 before a start, which clears error 4 |
| BAND, PUMP | Never | 0 while stopped |
| KCAL | Compared before a running calibration is kept, and read back after every write | With CTRL.run clear |
| REFTIMEOUT | Never | First, by `ferry_bring_up`, `ferry_relock` and `ferry_reset` |

KCAL, BAND and PUMP cross into the reference domain bit by bit, so the driver writes them only while CTRL.run is clear and the sequencer reads idle.

## Functions

| Function | Action | Returns |
|---|---|---|
| `ferry_kcal(reference_hz)` | Computes KCAL for a reference frequency | KCAL, or 0 when it does not fit in 16 bits (below about 36.7 MHz) |
| `ferry_reftimeout(reference_hz, bus_hz)` | Computes REFTIMEOUT for a reference and a bus | REFTIMEOUT, or 0 for a bus that the monitor cannot serve |
| `ferry_reset(reftimeout, budget_us)` | Checks ID, writes REFTIMEOUT, clears CTRL, BAND and PUMP, clears STATUS.lost and error 4, and waits for the sequencer to read idle | A result code |
| `ferry_set_kcal(kcal)` | Clears CTRL.run, writes KCAL and reads it back | A result code |
| `ferry_start()` | Clears STATUS.lost and sets CTRL.run and CTRL.auto_relock | `FERRY_OK` |
| `ferry_wait_lock(budget_us)` | Polls STATUS until locked or a calibration error | A result code |
| `ferry_bring_up(reference_hz, bus_hz, budget_us)` | Runs the bring-up sequence below | A result code |
| `ferry_relock(reference_hz, bus_hz, budget_us)` | Stops the loop, writes REFTIMEOUT and the KCAL of the reference, restarts calibration and waits for lock | A result code |
| `ferry_service(budget_us)` | Returns at once when the loop is locked and STATUS.lost is clear, clears STATUS.lost when the loop is locked again after a loss, and otherwise restarts calibration with the KCAL and REFTIMEOUT already written | A result code |
| `ferry_result_name(result)` | Names a result code | A constant string |

KCAL is 2 407 874 271 683 Hz divided by the reference frequency and rounded to the nearest integer, which gives 12039 at 200 MHz, 10702 at 225 MHz and 9631 at 250 MHz. It equals the model's trim (`model/trim.py`) at every reference from 150 to 300 MHz in steps of 0.25 MHz. The trim aims the loop at 11.25 MHz rather than the 12 MHz nominal, so that a band held across temperature and supply keeps its bandwidth within 9 to 15 MHz.

## Result codes

Codes 1 to 4 equal the values of the ERROR register.

| Code | Name | Cause |
|---|---|---|
| 0 | `FERRY_OK` | The loop is locked |
| 1 | `FERRY_REFERENCE_LOW` | ERROR 1: even the slowest band runs above the target at its bottom tap |
| 2 | `FERRY_REFERENCE_HIGH` | ERROR 2: even the fastest band runs below the target at its top tap |
| 3 | `FERRY_GAIN_RANGE` | ERROR 3: the gain count is below 16 or the pump code would be zero or above 75 |
| 4 | `FERRY_NO_REFERENCE` | ERROR 4: no reference beat reached the bus within REFTIMEOUT bus cycles |
| 5 | `FERRY_LOCK_TIMEOUT` | The lock wait ran out of its budget with no lock and no error |
| 6 | `FERRY_STOP_TIMEOUT` | The sequencer did not return to idle within the budget after CTRL.run was cleared |
| 7 | `FERRY_NO_DEVICE` | ID did not read 0xF3 (as with a host layer that misses a hook), or KCAL did not read back as written |
| 8 | `FERRY_BAD_REFERENCE` | The reference frequency gives a KCAL of zero or above 65535 |
| 9 | `FERRY_UNKNOWN_ERROR` | The sequencer failed with ERROR reading 0, 5, 6 or 7 |
| 10 | `FERRY_RELOCKED` | From `ferry_service`: the loop lost lock and the logic relocked it by itself, so only STATUS.lost was cleared |
| 11 | `FERRY_BAD_BUS` | The bus is not faster than a quarter of the reference, or REFTIMEOUT for it would exceed 255 |

Codes 1 to 3 are taken only while STATUS.state reads the fail state (9). An error of the previous calibration still reads for a few bus cycles after CTRL.run is set, until the sequencer leaves idle, so the driver ignores STATUS.cal_error before then. Error 4 is taken in any state.

## Bring-up sequence

`ferry_bring_up` runs these steps and stops at the first result other than `FERRY_OK`:

1. Compute KCAL and REFTIMEOUT, and refuse a reference or bus that they do not fit.
2. Read ID and compare it with 0xF3.
3. Write REFTIMEOUT.
4. When CTRL reads 0x03, KCAL reads the value for the reference and STATUS shows no error, keep the calibration that is running. Clear STATUS.lost and go to step 9.
5. Write CTRL to 0, which opens the loop and stops calibration, then write BAND and PUMP to 0.
6. Write 1 to STATUS.lost and write ERROR to clear error 4.
7. Poll STATUS until the state reads idle (0), returning `FERRY_NO_REFERENCE` when ERROR reads 4.
8. Write CTRL to 0 again, then KCAL low and high bytes, and read both back. Clear STATUS.lost and write CTRL to 0x03 (run and auto_relock).
9. Poll STATUS until it reads locked, or until an error as described above.

Reset sets CTRL to 0x03 and KCAL to 12039, so after reset the logic is already calibrating for 200 MHz. At 200 MHz step 4 keeps that calibration, and lock comes as soon as it would without software, whereas a restart would add the stop and the 224-cycle start-up phase. At any other reference, KCAL differs and the calibration is restarted with the right one.

## Relock

With auto_relock set, the logic restarts calibration by itself after a loss of lock, and STATUS.lost stays set until software clears it. Call `ferry_service` periodically. It leaves a locked loop alone. When STATUS reads locked and lost together, the logic has already recalibrated and relocked, so the driver clears the flag and returns `FERRY_RELOCKED` without stopping the clock again. Otherwise it stops the loop, restarts calibration with the KCAL and REFTIMEOUT in place, clears the flag and returns once the loop is locked again or calibration fails.

When you change the reference frequency, call `ferry_relock` with the new frequency. The driver does not detect the change by itself. A recalibration by the logic or by `ferry_service` keeps the old KCAL, which gives the pump code of the old reference. A loop that can follow the step within its band does not even lose lock, so no lost flag tells you to act. In the bench case `relock_new_reference` at ff, the loop followed a change from 250 to 200 MHz and held lock in band 6 with code 32 at vctrl 0.160 V, where a fresh bring-up at 200 MHz gives band 7 and code 34. `ferry_relock` always stops the loop, writes REFTIMEOUT and the new KCAL with CTRL.run clear, and restarts calibration, so its band and code are those of a fresh bring-up at the new frequency.

## Bench

The bench (`tests/driver/driver_bench.py`, sign-off bench `driver`) builds the library from the sources with gcc into its own run folder (`$SIGNOFF_DIR` under signoff, `build/driver` from `make driver`, a temporary folder otherwise), so a change to the sources is always what runs. The library is then loaded through ctypes into the logic bench's testbench, under cocotb and Icarus, with the loop closed around the time-stepped model. Each driver call runs in its own thread (`cocotb.task.bridge`), and each `reg_read` or `reg_write` becomes one APB transaction in simulation time (`cocotb.task.resume`). Every case also applies the logic bench's checks of the presets and the PFD release, and fails when the driver writes KCAL, BAND or PUMP while CTRL.run is set. The cases run in one simulation, print their results as they run, and the bench ends with `failures = N`, where a case without a result counts as a failure. It exits non-zero when the library does not build, the simulation gives no result, or any case gives none.

| Case | Corner | What it checks |
|---|---|---|
| `clean_tt_200mhz` to `clean_ff_250mhz` | tt, ss, ff | Bring-up at 200 and 250 MHz right after reset, on a 100 MHz bus: `FERRY_OK`, locked within 6 µs of the call, KCAL read back equal to the model's trim, REFTIMEOUT equal to ceil(32 · f_bus / f_ref), and the pump code equal to the trim of the measured gain count. At 200 MHz the calibration that reset started must be the only one, and at 250 MHz the driver must restart it once |
| `clean_tt_200mhz_fast_bus` | tt | The same at 200 MHz on a 600 MHz bus with the same budget in microseconds (REFTIMEOUT 96) |
| `late_start_fast_bus` | tt | Bring-up at 200 MHz on a 600 MHz bus 2 µs after reset, while the reset value of REFTIMEOUT has flagged the reference as lost: `FERRY_OK`, locked, ERROR clear |
| `loss_and_relock` | tt | Lock at 225 MHz, `ferry_service` leaves it alone, then the ring is held 30 % fast until the logic drops lock. `ferry_service` restarts calibration and returns `FERRY_OK` with STATUS.lost clear and the pump code within 1 of the first |
| `service_after_relock` | tt | The logic relocks by itself after a loss: `ferry_service` returns `FERRY_RELOCKED`, clears STATUS.lost and starts no calibration |
| `relock_new_reference` | ff | Bring-up at 200 MHz, then at 250 MHz after a reset of the logic. The reference is changed to 200 MHz and, 3 µs later, `ferry_relock` is called, then the same back to 250 MHz. Each relock must return `FERRY_OK` with the new KCAL, the code equal to the trim of its gain count, the band of the fresh bring-up at that reference and its code within 1 |
| `reference_too_low` | ff | 5 % below the slowest band at its bottom tap: `FERRY_REFERENCE_LOW` with the loop open, then lock once the reference is 225 MHz |
| `reference_too_high` | ss | 5 % above the fastest band at its top tap: `FERRY_REFERENCE_HIGH` with the loop open, then lock once the reference is 225 MHz |
| `no_reference_at_start` | tt | Bring-up with the reference stopped: `FERRY_NO_REFERENCE`, then lock once the reference runs |
| `gain_out_of_range` | tt | Every band's tuning cut to a tenth around its middle tap: `FERRY_GAIN_RANGE` |
| `lock_budget_exhausted` | tt | The pump stuck sourcing, so each lock attempt is lost and calibration restarts: `FERRY_LOCK_TIMEOUT` with the lock wait, timed from the write that started calibration, longer than its 9 µs budget and at most 1.1 µs longer, on a 100 MHz bus |
| `lock_budget_fast_bus` | tt | The same on a 600 MHz bus |

The unit tests in `tests/test_driver.py` run the library against a scripted register block and a clock that each access moves on by one bus transfer, without simulation. They check KCAL against the model's trim, REFTIMEOUT at both buses and references and at its limits, the order of the bring-up writes, the calibration from reset kept and every reason to restart it instead, the new KCAL of a relock, each ERROR value's result, the lock budget at three bus speeds and the stop budget at two, with the clock wrapping during each wait, the stale error before start, the ID, clock and readback checks, and `ferry_service` with and without a loss.

### Last run

The figures below come from `make driver` on commit 1ec6c38, which took 29 s of wall time on 8 cores shared with other runs. They are from the RTL closed around the time-stepped loop model, with the band curves of the vco bench's schematic runs. It printed `failures = 0`. Lock times count from the driver's call, which comes right after reset.

| Case | Result |
|---|---|
| `clean_tt_200mhz` | KCAL 12039, REFTIMEOUT 16, band 5, gain count 310, code 39, locked 5.01 µs after the call, 1 calibration start, 161 polls |
| `clean_tt_250mhz` | KCAL 9631, REFTIMEOUT 13, band 2, gain count 306, code 31, locked 4.68 µs after the call, 2 calibration starts, 138 polls |
| `clean_ss_200mhz` | KCAL 12039, REFTIMEOUT 16, band 2, gain count 298, code 40, locked 5.01 µs after the call, 1 calibration start, 161 polls |
| `clean_ss_250mhz` | KCAL 9631, REFTIMEOUT 13, band 0, gain count 277, code 35, locked 5.19 µs after the call, 2 calibration starts, 155 polls |
| `clean_ff_200mhz` | KCAL 12039, REFTIMEOUT 16, band 7, gain count 348, code 35, locked 5.58 µs after the call, 1 calibration start, 180 polls |
| `clean_ff_250mhz` | KCAL 9631, REFTIMEOUT 13, band 6, gain count 297, code 32, locked 4.65 µs after the call, 2 calibration starts, 137 polls |
| `clean_tt_200mhz_fast_bus` | KCAL 12039, REFTIMEOUT 96, band 5, gain count 308, code 39, locked 4.98 µs after the call, 1 calibration start, 991 polls |
| `late_start_fast_bus` | ERROR 4 and 50 calibration starts 2 µs after reset, then locked 5.08 µs after the call with ERROR clear |
| `loss_and_relock` | Lost flagged, relocked 4.77 µs after the call, code 34 before and after |
| `service_after_relock` | Relocked by the logic, lost cleared 0.060 µs after the call, no restart |
| `relock_new_reference` | To 200 MHz: band 6, code 32 and locked 3 µs after the change, band 7 and code 34 after the relock (5.99 µs), as the fresh bring-up. To 250 MHz: band 7, code 34 and locked after the change, band 6 and code 32 after the relock (4.49 µs), as the fresh bring-up |
| `reference_too_low` | ERROR 1 at 180.3 MHz with the loop open, then lock at 225 MHz |
| `reference_too_high` | ERROR 2 at 291.5 MHz with the loop open, then lock at 225 MHz |
| `no_reference_at_start` | No reference, then lock once the reference ran |
| `gain_out_of_range` | Gain count 32 with a tenth of the tuning gain |
| `lock_budget_exhausted` | Lock timeout after a lock wait of 9.63 µs against 9 µs, 322 polls, 4 calibration starts |
| `lock_budget_fast_bus` | Lock timeout after a lock wait of 9.85 µs against 9 µs, 1971 polls, 4 calibration starts |

On the 600 MHz bus the same start took 991 polls in 4.98 µs, about six times the polls of the 100 MHz bus in the same time, so a budget counted in polls would have to be sized for each bus.
