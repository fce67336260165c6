# Bring-up driver

The bring-up driver starts `ferry_ctrl` from software. It stops the calibration logic, writes the trim constant KCAL for the reference frequency, starts calibration and waits for lock, then keeps the loop locked by restarting calibration after a loss. It is plain C11 with no dynamic allocation and no clock of its own, so every wait is a bounded number of status reads. The register map, the error codes and the calibration itself are described in Calibration and lock control.

The driver reaches the registers only through two functions that your platform provides:

```c
uint8_t reg_read(uint32_t address);
void reg_write(uint32_t address, uint8_t value);
```

The address is the APB register address (0x00 to 0x0F) and every register is 8 bits wide. On an embedded target you link `ferry_driver.c` with your own `reg_read` and `reg_write`. For a host program, `ferry_access.c` implements them over two function pointers that you set once with `ferry_set_access(read, write)`, which is how the bench drives the RTL through ctypes. With no pointers set, every read returns zero and the driver reports no device.

## Building

The driver must build cleanly with warnings as errors:

```
gcc -O2 -Wall -Wextra -Werror -std=c11 -fPIC -shared driver/ferry_driver.c driver/ferry_access.c -o libferry_driver.so
```

You run `make driver` to build the library into `build/driver/lib` and run the bench against the logic.

## Functions

Every function that takes `polls` reads STATUS at most that many times in each of its waits. Each poll is one STATUS read, followed by an ERROR read when STATUS.cal_error is set. Size the budget for your bus, because the driver has no notion of time. A start at 200 MHz took 5.5 to 6.0 µs from the call to lock in the bench, which was 168 to 186 polls on its 100 MHz bus with three bus cycles for each access.

| Function | Action | Returns |
|---|---|---|
| `ferry_kcal(reference_hz)` | Computes KCAL for a reference frequency | KCAL, or 0 when it does not fit in 16 bits (below about 36.7 MHz) |
| `ferry_reset(polls)` | Checks ID, clears CTRL, BAND and PUMP, restores REFTIMEOUT to its reset value of 16, clears STATUS.lost and error 4, and waits for the sequencer to read idle | A result code |
| `ferry_set_kcal(kcal)` | Clears CTRL.run, writes KCAL and reads it back | A result code |
| `ferry_start()` | Clears STATUS.lost and sets CTRL.run and CTRL.auto_relock | `FERRY_OK` |
| `ferry_wait_lock(polls)` | Polls STATUS until locked or a calibration error | A result code |
| `ferry_bring_up(reference_hz, polls)` | Runs the whole bring-up sequence below | A result code |
| `ferry_relock(polls)` | Restarts calibration with the KCAL already written and waits for lock | A result code |
| `ferry_service(polls)` | Returns at once when the loop is locked and STATUS.lost is clear, clears STATUS.lost when the loop is locked again after a loss, and otherwise calls `ferry_relock` | A result code |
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
| 5 | `FERRY_LOCK_TIMEOUT` | The lock poll budget ran out with no lock and no error |
| 6 | `FERRY_STOP_TIMEOUT` | The sequencer did not return to idle within the poll budget after CTRL.run was cleared |
| 7 | `FERRY_NO_DEVICE` | ID did not read 0xF3, or KCAL did not read back as written |
| 8 | `FERRY_BAD_REFERENCE` | The reference frequency gives a KCAL of zero or above 65535 |
| 9 | `FERRY_UNKNOWN_ERROR` | The sequencer failed with ERROR reading 0, 5, 6 or 7 |
| 10 | `FERRY_RELOCKED` | From `ferry_service`: the loop lost lock and the logic relocked it by itself, so only STATUS.lost was cleared |

Codes 1 to 3 are taken only while STATUS.state reads the fail state (9). An error of the previous calibration still reads for a few bus cycles after CTRL.run is set, until the sequencer leaves idle, so the driver ignores STATUS.cal_error before then. Error 4 is taken in any state.

## Bring-up sequence

`ferry_bring_up` runs these steps and stops at the first result other than `FERRY_OK`:

1. Compute KCAL from the reference frequency and refuse a reference whose KCAL does not fit.
2. Read ID and compare it with 0xF3.
3. Write CTRL to 0, which opens the loop and stops calibration, then write BAND and PUMP to 0 and REFTIMEOUT to 16.
4. Write 1 to STATUS.lost and write ERROR to clear error 4.
5. Poll STATUS until the state reads idle (0), returning `FERRY_NO_REFERENCE` when ERROR reads 4.
6. Write CTRL to 0 again, then KCAL low and high bytes, and read both back.
7. Clear STATUS.lost and write CTRL to 0x03 (run and auto_relock).
8. Poll STATUS until it reads locked, or until an error as described above.

KCAL, BAND and PUMP cross into the reference domain bit by bit, so the driver writes them only while CTRL.run is clear, and step 5 makes sure that the sequencer is idle before KCAL is written.

With auto_relock set, the logic restarts calibration by itself after a loss of lock, and STATUS.lost stays set until software clears it. Call `ferry_service` periodically. It leaves a locked loop alone. When STATUS reads locked and lost together, the logic has already recalibrated and relocked, so the driver clears the flag and returns `FERRY_RELOCKED` without stopping the clock again. Otherwise it runs a full restart through `ferry_relock`, which clears the flag and returns once the loop is locked again or calibration fails.

## Bench

The bench (`tests/driver/driver_bench.py`, sign-off bench `driver`) builds the library from the sources with gcc into its own run folder (`$SIGNOFF_DIR` under signoff, `build/driver` from `make driver`, a temporary folder otherwise), so a change to the sources is always what runs. The library is then loaded through ctypes into the logic bench's testbench, under cocotb and Icarus, with the loop closed around the time-stepped model. Each driver call runs in its own thread (`cocotb.task.bridge`), and each `reg_read` or `reg_write` becomes one APB transaction in simulation time (`cocotb.task.resume`). Every case also applies the logic bench's checks of the presets and the PFD release, and fails when the driver writes KCAL, BAND or PUMP while CTRL.run is set. The cases run in one simulation, print their results as they run, and the bench ends with `failures = N`, where a case without a result counts as a failure. It exits non-zero when the library does not build, the simulation gives no result, or any case gives none.

| Case | Corner | What it checks |
|---|---|---|
| `clean_tt_200mhz` to `clean_ff_250mhz` | tt, ss, ff | Bring-up at 200 and 250 MHz from a running calibration: `FERRY_OK`, locked, KCAL read back equal to the model's trim, and the pump code equal to the trim of the measured gain count |
| `loss_and_relock` | tt | Lock at 225 MHz, `ferry_service` leaves it alone, then the ring is held 30 % fast until the logic drops lock. `ferry_service` restarts calibration and returns `FERRY_OK` with STATUS.lost clear and the pump code within 1 of the first |
| `reference_too_low` | ff | 5 % below the slowest band at its bottom tap: `FERRY_REFERENCE_LOW` with the loop open, then lock once the reference is 225 MHz |
| `reference_too_high` | ss | 5 % above the fastest band at its top tap: `FERRY_REFERENCE_HIGH` with the loop open, then lock once the reference is 225 MHz |
| `no_reference_at_start` | tt | Bring-up with the reference stopped: `FERRY_NO_REFERENCE`, then lock once the reference runs |
| `gain_out_of_range` | tt | Every band's tuning cut to a tenth around its middle tap: `FERRY_GAIN_RANGE` |
| `lock_poll_exhausted` | tt | The pump stuck sourcing, so each lock attempt is lost and calibration restarts: `FERRY_LOCK_TIMEOUT` after a budget of 300 polls |

The unit tests in `tests/test_driver.py` run the library against a scripted register block, without simulation. They check KCAL against the model's trim, the order of the bring-up writes, each ERROR value's result, both poll budgets, the stale error before start, the ID and readback checks, and `ferry_service` with and without a loss.

### Last run

The figures below come from `make driver` on commit 60da4b2, which took 17 s of wall time on 8 cores shared with other runs. It printed `failures = 0`. Lock times count from the driver's call, which stops the calibration already running after reset and starts a new one.

| Case | Result |
|---|---|
| `clean_tt_200mhz` | KCAL 12039, band 5, gain count 292, code 41, locked 5.61 µs after the call, 173 polls |
| `clean_tt_250mhz` | KCAL 9631, band 2, gain count 291, code 33, locked 4.68 µs after the call, 142 polls |
| `clean_ss_200mhz` | KCAL 12039, band 2, gain count 284, code 42, locked 5.46 µs after the call, 168 polls |
| `clean_ss_250mhz` | KCAL 9631, band 0, gain count 266, code 36, locked 5.01 µs after the call, 153 polls |
| `clean_ff_200mhz` | KCAL 12039, band 7, gain count 327, code 37, locked 6.00 µs after the call, 186 polls |
| `clean_ff_250mhz` | KCAL 9631, band 5, gain count 299, code 32, locked 4.47 µs after the call, 135 polls |
| `loss_and_relock` | Lost flagged, relocked 4.77 µs after the call, code 36 before and after |
| `reference_too_low` | ERROR 1 at 178.5 MHz with the loop open, then lock at 225 MHz |
| `reference_too_high` | ERROR 2 at 291.5 MHz with the loop open, then lock at 225 MHz |
| `no_reference_at_start` | No reference, then lock once the reference ran |
| `gain_out_of_range` | Gain count 30 with a tenth of the tuning gain |
| `lock_poll_exhausted` | Lock timeout after 301 status polls (300 in the lock wait, 1 in the reset), with 4 calibration starts |
