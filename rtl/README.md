# Calibration and lock control

`ferry_ctrl` calibrates the loop after reset and watches it in lock. It runs on the reference clock, keeps the divider counts in their own clock domains as Gray counts, and serves its registers on an APB port in the bus clock, so a stopped reference never stalls the bus. It is synthesisable SystemVerilog that Icarus 13 and Yosys `read_slang` accept.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| `rst_n` | in | async | Reset, asserted low, released through a synchroniser in each domain |
| `ref_clk` | in | reference | Reference clock |
| `fb`, `div4`, `div16` | in | own | Divider outputs, each counted by its own Gray counter |
| `pe` | in | reference | Phase window flag from `lockwin` |
| `pe_clr` | out | reference | Clears `lockwin` while the reference is low |
| `en` | out | reference | Enables the bias and the ring (CTRL.run) |
| `pfd_en` | out | reference, falling edge | Releases the PFD |
| `settle` | out | reference | Shorts the ring's bias filter resistor |
| `band[2:0]` | out | reference | Ring band, 0 fastest |
| `code[5:0]` | out | reference | Pump code, binary-weighted, 0 to 63 units |
| `sel[4:0]` | out | reference | Preset taps 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd |
| `locked` | out | reference, falling edge | Lock flag of the detector |
| `pclk`, `psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]`, `prdata[7:0]`, `pready`, `pslverr` | | bus | APB, no wait states, no errors |

## Calibration

After reset, or when CTRL.run is set, the sequencer holds vctrl at the middle tap with `settle` high for 224 cycles, which lets the ring's bias filter charge through its shorted resistor (849 ns to 0.2 % at ss in bias-only schematic runs of the vco cell, against 896 ns at 250 MHz). `settle` then falls and three binary steps count div16 over 32 reference cycles against 64, each after 8 cycles for the band to settle. A step keeps its band bit when the count reaches 64, so the search ends on the slowest band that still runs at or above the target. That band and its neighbour across the target are counted on div4 over 32 cycles, and the one nearer 256 is kept. When the kept band is band 0 running below the target, or band 7 running above it, it is counted once more at the 0.77 or 0.23 tap, and only a count still short of 256 (or above it) raises error 2 (or error 1).

The gain is measured on div4 over 192 cycles at the 0.36 and 0.64 taps, each after 16 cycles. The pump code is min(63, (KCAL + Δ/2) div Δ), with the same integer rounding as the model's trim. A restoring divider forms it while vctrl returns to the middle tap for at least 8 cycles. Error 3 is raised when Δ is below 16 or the quotient would exceed 75 (20 % above 63) or be zero. The code width is the parameter `CODE_BITS` (6), and the limit is `CODE_LIMIT`.

While any preset is on, the pump code is zero and the PFD is held in reset. The loop is closed by clearing the presets and loading the code on one rising edge, and the PFD is released on the next falling edge. On the way back, the code is cleared and the PFD held before any preset goes on.

| Phase at 200 MHz | Cycles |
|---|---|
| Start-up | 224 |
| Band search, 3 × (8 + 32) on div16 | 120 |
| Nearer band, 2 × (8 + 32) on div4 | 80 |
| Outer-tap check, when the kept band is an outer band | 16 + 32 |
| Gain measurement, 2 × (16 + 192) on div4 | 416 |
| Return to the middle tap and division | 19 |
| Lock detection | at least 128 |

## Lock detection

On every falling edge of the reference the detector reads the synchronised fb count and `pe`. The running difference of fb and reference cycles starts from zero at the release and is not cleared until the PFD is held again. Lock is asserted after 128 consecutive cycles with the difference at zero and `pe` low. The loop is taken as lost at once when the difference reaches ±2, which catches a slip within a few cycles. Once locked it is also taken as lost when `pe` is set in 128 consecutive cycles. That is about 4/ωz of the filter (R1 = 10 kΩ, C1 = 16 pF, 640 ns, 128 cycles at 200 MHz), so the loop can ride out a step that it is able to follow, such as a 1 % step of the reference or a 5 % step of the ring. A loss sets STATUS.lost and, with CTRL.auto_relock, restarts calibration. A run of `pe` during acquisition is expected, so it does not restart calibration before lock.

`pe_clr` is high from each falling edge to the next rising edge. Note that `lockwin` holds its set input for its own tail delay after the later pulse edge, so an excess that starts while `pe_clr` is high is still caught once it falls.

## Registers

| Address | Register | Bits |
|---|---|---|
| 0x00 | CTRL | 0 run (reset 1), 1 auto_relock (reset 1), 2 manual, 3 hold_preset |
| 0x01 | STATUS | 0 locked, 1 lost (sticky, write 1 to clear), 2 cal_done, 3 cal_error, 7:4 state |
| 0x02 | ERROR | 0 none, 1 reference too low, 2 reference too high, 3 gain out of range, 4 no reference (a write clears error 4) |
| 0x03 | BAND | current band; written value used in manual mode |
| 0x04 | PUMP | code in use (0 to 63); written value used in manual mode, where a value above 63 is used as 63 |
| 0x05, 0x06 | KCAL | trim constant, low and high byte, reset 12039 (200 MHz) |
| 0x07, 0x08 | GAIN | last Δ count, low byte and high nibble |
| 0x09 | REFTIMEOUT | bus cycles without a reference beat before error 4, reset 16 |
| 0x0F | ID | 0xF3 |

KCAL, BAND and PUMP are synchronised bit by bit, so you must write them with CTRL.run clear. STATUS, ERROR, BAND, PUMP and GAIN cross to the bus together as one word through a request and acknowledge handshake, so a read never mixes fields from two reference cycles.

The reference domain toggles a beat every 8 reference cycles, so the bus clock must run faster than a quarter of the reference. When no beat arrives within REFTIMEOUT bus cycles (160 ns at a 100 MHz bus with the reset value, against a lock time of 6 µs), ERROR reads 4, STATUS.locked reads 0, and a loop that was locked is marked lost. The same flag opens the loop at once without the reference clock: it resets the sequencer and the lock detector asynchronously, so `pfd_en`, `code` and `locked` fall within two bus cycles of the timeout. The reset is released through a synchroniser on the reference clock once beats return, and calibration then runs again from the start.

## Bench

You run the logic bench with `make logic` (or as the sign-off bench `logic`). It runs the RTL under cocotb and Icarus with the loop closed around the time-stepped model in `model/timestep.py` (`ferry/closed_loop.py` drives it from the RTL's edges), using the band curves in `tests/cases/`. Every case also checks that no preset is on while the code is nonzero or the PFD is released, and that the PFD is released while the reference is low. The bench prints each case as it runs, then `failures` and the reset test's `unknown_outputs`.

| Case | What it checks |
|---|---|
| `midpoint_fast_side`, `midpoint_slow_side` | Target 0.6 and 0.4 of the way between two bands at tt: the nearer band is kept, vctrl ends inside the pump window, lock within 6 µs |
| `lowest_gain_ss` | The reference with the smallest gain count at ss: Δ count within 2 of the curves, code equal to the model's trim, lock |
| `ff_200mhz` | 200 MHz with the ff curves: no range error, lock within 6 µs |
| `offset_half_percent` | Ring pinned 0.5 % fast after the loop closes: lock never asserted, calibration restarted |
| `pump_stuck` | Pump stuck sourcing after lock: locked falls, STATUS.lost set |
| `no_reference_before_start` | Bus served with no reference, error 4, then lock once the reference runs |
| `no_reference_while_locked` | Reference stopped in lock: locked cleared, lost and error 4 |
| `relock_code` | Loss of lock from a 30 % frequency step, relock with the same code (±1) |
| `reference_too_low`, `reference_too_high` | 5 % beyond the outer band at its outer tap (ff low, ss high): error 1 or 2, loop left open |
| `counts_from_release` | Lock 128 to 320 cycles after each release, for the first lock and after a restart |
| `window_across_wrap` | At ss and 250 MHz, calibration again with the div16 and div4 counters preloaded so that every search window and at least two div4 windows cross their wrap: the same band and code as without |
| `no_reference_opens_loop` | Reference stopped in lock at tt: `pfd_en`, `code` and `locked` low within REFTIMEOUT plus two bus cycles of the last reference edge, error 4, lock at the ports once the reference returns |
| `reference_step_one_percent` | Reference 1 % up while locked: lock held, no restart, lost not set |
| `ring_step_five_percent` | Ring 5 % fast while locked, the shift of a 5 % supply step: lock held, no restart, lost not set |
| `slip_flagged_at_once` | Ring pinned 30 % fast while locked: `locked` falls within 32 reference cycles and lost is set |

The reset test holds reset with and without clocks, releases it, reads every register, and counts each output that is ever unknown.

To get the lock time at one corner, run `python3 -m ferry.closed_loop --curves FILE --reference 200e6`. It runs the same RTL from reset release to lock with one curve file and prints `lock_time_us`.
