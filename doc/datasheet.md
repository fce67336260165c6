# Ferry-TXclock datasheet

Transmit clock PLL for the serializer of a multi-lane serial-link transmitter: 6.4 to 8.0 GHz from a 200 to 250 MHz reference, divide ratio 32, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 100 °C.

This is a pre-layout design. Nothing analog is drawn yet, so every figure comes from schematic simulation in ngspice with an estimated wire load of 0.15 fF on each local net, or from the loop model fed by schematic runs where it says model. The sign-off verdict is SIGNOFF PASS, and the misses that runs outside CI found are listed under Open items, each with its figure.

## What the IP is

A type-II third-order charge-pump PLL. A dynamic tri-state PFD drives a 6-bit binary-weighted switched-source pump into a passive R1/C1/C2 filter (10 kΩ, 16 pF, 0.2 pF). The filter's vctrl tunes a three-stage current-starved ring with a 3-bit band bank. Five TSPC divide-by-2 stages divide by 32, and an inverter-chain buffer drives true and complement outputs into the serializer's 20 fF load on each.

The ring's gain spreads several times over corners, so the loop is held in place by calibration. The calibration logic picks one of the eight bands by counting the divided ring against the reference. It then measures that band's gain between two preset vctrl taps and sets the pump code so that Icp·Kvco, and with it the bandwidth and the phase margin, stays at its target. The pump's unit current is set by a voltage across a resistor of R1's kind, so Icp·R1 does not move with the resistor spread. The loop is designed for a 12 MHz unity-gain bandwidth with C1/C2 = 18.

```
 ref ──► pfd ──up/dn──► cp ──► lf (R1 C1 C2, presets) ──vctrl──► vco (ring, 3-bit bank) ──► clkbuf ──► clk_p, clk_n
          ▲   │ up/dn    ▲ code[5:0]      ▲ preset                    │ band[2:0]
          │   ▼        bias ──────────────┘ taps                      ▼
          │ lockwin ──pe──► ferry_ctrl ◄── div4, div16, fb ◄── div32 (5 × div2, TSPC) ◄── ring
          └──── fb ◄──────────────────────────────────────────────┘
```

## Ports

### Analog top level, `ferry_pll`

| Port | Direction | Function |
|---|---|---|
| `ref` | in | Reference clock, 200 to 250 MHz, rail to rail |
| `clk_p`, `clk_n` | out | True and complement outputs, 6.4 to 8.0 GHz, for 20 fF each |
| `fb`, `div4`, `div16` | out | Divider outputs for the calibration logic: ring / 32, / 4 and / 16 |
| `en` | in | Enables the bias and the ring; low holds the PFD in reset |
| `pfd_en` | in | Releases the PFD |
| `settle` | in | Shorts the ring's bias filter resistor while high, after `en` rises |
| `clr` | in | Clears the phase window flag |
| `pe` | out | Phase window flag: UP and DN widths differ by more than the window |
| `band0` … `band2` | in | Ring band, 0 fastest, 7 slowest |
| `code0` … `code5` | in | Pump code |
| `sel0` … `sel4` | in | Filter presets to 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd |
| `vdd`, `vss` | supply | 0.7 V ±5 % |

### Calibration logic, `ferry_ctrl`

| Port | Direction | Domain | Function |
|---|---|---|---|
| `rst_n` | in | async | Reset, asserted low |
| `ref_clk` | in | reference | Reference clock |
| `fb`, `div4`, `div16` | in | own | Divider outputs, each counted by its own Gray counter |
| `pe` | in | reference | Phase window flag from the analog top level |
| `pe_clr` | out | reference | Clears the phase window while the reference is low |
| `en`, `pfd_en`, `settle`, `band[2:0]`, `code[7:0]`, `sel[4:0]` | out | reference | To the analog top level, as named there |
| `locked` | out | reference | Lock flag |
| `pclk`, `psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]`, `prdata[7:0]`, `pready`, `pslverr` | | bus | APB register port, no wait states, no errors |

## Operating conditions

| Condition | Range |
|---|---|
| Supply `vdd` | 0.665 to 0.735 V (0.7 V ±5 %) |
| Temperature | 0 to 100 °C |
| Reference | 200 to 250 MHz |
| Output | 6.4 to 8.0 GHz, 32 times the reference |
| Output load | 20 fF on each of `clk_p` and `clk_n` |
| Bus clock | faster than a quarter of the reference |
| Process | ASAP7 tt, ss and ff transistors; resistors ±37 % and capacitors ±34 %, each at the end that hurts at its corner |

The sign-off corners are tt (0.7 V, 25 °C, nominal passives), ss (0.665 V, 100 °C, resistors +37 %, capacitors +34 %) and ff (0.735 V, 0 °C, resistors −37 %, capacitors −34 %). The crossings below cover the other ends.

## Register map

| Address | Register | Bits |
|---|---|---|
| 0x00 | CTRL | 0 run (reset 1), 1 auto_relock (reset 1), 2 manual, 3 hold_preset |
| 0x01 | STATUS | 0 locked, 1 lost (sticky, write 1 to clear), 2 cal_done, 3 cal_error, 7:4 state |
| 0x02 | ERROR | 0 none, 1 reference too low, 2 reference too high, 3 gain out of range, 4 no reference (a write clears error 4) |
| 0x03 | BAND | current band; the written value is used in manual mode |
| 0x04 | PUMP | current pump code; the written value is used in manual mode |
| 0x05, 0x06 | KCAL | trim constant, low and high byte, reset 12039 (200 MHz) |
| 0x07, 0x08 | GAIN | last gain count Δ, low byte and high nibble |
| 0x09 | REFTIMEOUT | bus cycles without a reference beat before error 4, reset 64 |
| 0x0F | ID | 0xF3 |

KCAL holds Icp·Kvco at its target for one reference frequency: 12039 at 200 MHz, 10702 at 225 MHz and 9631 at 250 MHz (`model/trim.py`, `kcal_for`). It aims the trimmed unity-gain bandwidth at 11.25 MHz, below the 12 MHz nominal, because a loop trimmed at one end of the temperature and supply range and held at another moves by up to about −16 and +25 %, and 11.25 MHz with a filter of C1/C2 = 80 keeps every held point within 9 to 15 MHz at every corner (hold_ugb 9.85 to 13.30 MHz at tt, 9.56 to 12.91 at ss and 9.48 to 14.02 at ff, hold bench, model on schematic band curves, sign-off run on ec9739b). Write KCAL, BAND and PUMP with CTRL.run clear, because they cross into the reference domain bit by bit.

## Start-up sequence

1. Hold `rst_n` low until the supply and the reference are up, then release it. CTRL.run resets to 1, so calibration starts at once with KCAL for 200 MHz.
2. For another reference, clear CTRL.run, write KCAL for that reference, and set CTRL.run.
3. The logic raises `en` and holds vctrl at the middle tap with `settle` high for 224 reference cycles, while the ring's bias filter charges.
4. A binary band search counts div16 against the reference; the band nearer the target is then chosen on div4.
5. The gain of that band is counted on div4 at the 0.36 and 0.64 taps, and the pump code is min(63, round(KCAL / Δ)).
6. The presets are cleared and the code loaded on one reference edge, and the PFD is released on the next falling edge.
7. STATUS.locked rises after 128 consecutive cycles with the fb count equal to the reference count and `pe` low. Poll it with a bound: the loop model gives lock within 6 µs of reset release at a 200 MHz reference at every corner.
8. On a loss of lock, STATUS.lost is set and, with CTRL.auto_relock, calibration starts again. ERROR reads 1 or 2 when no band reaches the target (reference too low or too high), 3 when the gain count is out of range, and 4 when no reference arrives.

| Phase at 200 MHz | Reference cycles |
|---|---|
| Start-up with `settle` high | 224 |
| Band search, 3 × (8 + 32) on div16 | 120 |
| Nearer band, 2 × (8 + 32) on div4 | 80 |
| Outer-tap check, only when the kept band is an outer band | 16 + 32 |
| Gain measurement, 2 × (16 + 192) on div4 | 416 |
| Return to the middle tap and division | 19 |
| Lock detection | at least 128 |

The C bring-up driver in `driver/` performs this sequence over your platform's `reg_read` and `reg_write`. `ferry_bring_up(reference_hz, polls)` stops the logic, writes KCAL for the reference, starts calibration and polls STATUS a bounded number of times. `ferry_service(polls)` restarts calibration after a loss of lock. Each way that calibration can fail returns its own code: 1 to 4 are the ERROR values, 5 means that the lock poll ran out, and 7 that the block did not answer. The driver bench runs it through ctypes against the logic, closed around the loop model with the band curves of each corner. Clean starts at 200 and 250 MHz at tt, ss and ff, a loss of lock and relock, references too low and too high, a missing reference, a gain out of range and a lock that never comes all give the expected result (`driver_bench`, below). The guide Bring-up driver gives the functions and codes.

## Calibration logic layout

The logic is routed on ASAP7 by the kit's stock OpenROAD flow (`flow/`, bench `flow`) and timed at the kit's slow corner (SS, 0.63 V, 100 °C) and fast corner (FF, 0.77 V, 25 °C) with a 5 % derate. The reference is timed at 250 MHz, the bus clock at 100 MHz and the divider outputs at the rates of a 11.1 GHz ring. The block uses the kit's super-low threshold cells, because the div4 Gray counter must count at 2.8 GHz at the slow corner. The flow's own `make lvs` fails as installed (its CDL step names no file), so no LVS is made of this block. The figures are the rows logic_setup_slack, logic_hold_slack and logic_violations below, and the guide Calibration logic layout gives the constraints and flow settings.

![routed logic](flow_routed.png)

## Results

Every row of the specification and the project's own rows, at each corner, with the least margin over the corners in the row's unit (negative outside the limit). A figure marked model comes from the loop model fed by schematic block runs at the same corner; every other figure comes from a transistor run of the schematic with the wire load. A range is the least and greatest of the figures that the bench prints at that corner, such as the three references of the model bench. The README shows the same table.

<!-- begin results: generated by tools/datasheet.py; do not edit -->
Run: clean-clone sign-off run of .ci/run on ec9739b. Generated by tools/datasheet.py from its values.csv and bench logs.

| Row | Limit | tt | ss | ff | Least margin | From | Status |
|---|---|---|---|---|---|---|---|
| band_low | at most 6.4 GHz | 4.593 | 3.794 | 6.074 | 0.3264 | vco bench, schematic | met |
| band_high | at least 8 GHz | 11.06 | 8.883 | 14.53 | 0.8828 | vco bench, schematic | met |
| band_overlap | at least 20 % | 73.59 | 73.57 | 72.64 | 52.64 | vco bench, schematic | met |
| ugb | 9 to 15 MHz | 11.35 to 11.58 | 11.52 to 11.85 | 9.965 to 11.92 | 0.965 | model bench, model | met |
| phase_margin | at least 45 deg | 73.01 to 74.44 | 69.93 to 71.09 | 67.93 to 70.23 | 22.93 | model bench, model | met |
| jitter | at most 5 ps | 1.868 | 2.24 | 1.355 | 2.76 | model bench, model | met |
| jitter_stretch | at most 4 ps | 1.868 | 2.24 | 1.355 | 1.76 | model bench, model | stretch, printed only |
| lock_time | at most 6 us | 4.975 | 4.98 | 5.545 | 0.455 | model bench, model | met |
| lock_typical | at least 1 | 1 |  |  | 0 | lock bench, schematic | met |
| lock_every_corner | at least 1 | 1 | 1 | 1 | 0 | lock bench, schematic | met |
| power | at most 20 mW | 3.242 |  |  | 16.76 | lock bench, schematic | met |
| power_stretch | at most 14 mW | 3.242 |  |  | 10.76 | lock bench, schematic | stretch, printed only |
| spur | at most -32 dBc | −48.25 | −46.45 | −52.27 | 14.45 | lock bench, schematic | met |
| spe_lock | -50 to 50 ps | −8.429 | −13.47 | −4.689 | 36.53 | lock bench, schematic | met |
| spe_pump | -50 to 50 ps | 26.36 | 32.12 | 21.34 | 17.88 | cp bench, schematic | met |
| model_agreement | at most 20 % | 2.01 | 2.25 | 2.59 | 17.41 | lock bench, schematic | met |
| pfd_pulse | at least 15 ps | 29.38 | 39.56 | 23.44 | 8.442 | pfd bench, schematic | met |
| divider_top | at least 10 % | 40 | 40 | 40 | 30 | div bench, schematic | met |
| divider_bottom | at least 10 % | 60 | 60 | 60 | 50 | div bench, schematic | met |
| buffer_duty | at most 5 % | 2.538 | 3.647 | 1.978 | 1.353 | buf bench, schematic | met |
| buffer_skew | at most 5 ps | 1.921 | 2.378 | 1.594 | 2.622 | buf bench, schematic | met |
| logic_bench | at most 0 | 0 |  |  | 0 | logic bench, RTL under Icarus | met |
| logic_reset | at most 0 | 0 |  |  | 0 | logic bench, RTL under Icarus | met |
| logic_setup_slack | at least 0 ns | 0.0265 |  |  | 0.0265 | flow bench, routed logic with the flow's extracted parasitics | met |
| logic_hold_slack | at least 0 ns | 0.0173 |  |  | 0.0173 | flow bench, routed logic with the flow's extracted parasitics | met |
| logic_violations | at most 0 | 0 |  |  | 0 | flow bench, routed logic with the flow's extracted parasitics | met |
| supply_drift | -1 to 1 % | 0.2414 | −0.4676 | 0.1775 | 0.5324 | vco bench, schematic | met |
| held_band_drift | at most 2 % | 0.9519 | 1.13 | 0.999 | 0.8705 | vco bench, schematic | met |
| outer_gain | at least 0.8 | 0.8284 | 0.8606 | 0.8372 | 0.02836 | vco bench, schematic | met |
| lock_200mhz | at least 1 | 1 | 1 | 1 | 0 | lock bench, schematic | met |
| spur_200mhz | at most -32 dBc | −46.44 | −44.33 | −52.93 | 12.33 | lock bench, schematic | met |
| spe_200mhz | -50 to 50 ps | −8.873 | −14.52 | −4.953 | 35.48 | lock bench, schematic | met |
| window_quiet | at most 0 | 0 | 0 | 0 | 0 | lock bench, schematic | met |
| window_quiet_200mhz | at most 0 | 0 | 0 | 0 | 0 | lock bench, schematic | met |
| hold_margin | at least 0 mV | 120.2 | 110.4 | 67.11 | 67.11 | hold bench, schematic | met |
| hold_ugb | 9 to 15 MHz | 9.852 to 13.3 | 9.562 to 12.91 | 9.482 to 14.02 | 0.482 | hold bench, model | met |
| lockwin_window | at least 65 ps | 98 | 122 | 78 | 13 | lockwin bench, schematic | met |
| lockwin_legal | at most 0 | 0 | 0 | 0 | 0 | lockwin bench, schematic | met |
| driver_bench | at most 0 | 0 |  |  | 0 | driver bench, C driver on the RTL under Icarus | met |
<!-- end results -->

The jitter is an estimate. ngspice's devices are silent in transient, so the model integrates the noise of each source through the loop's transfer to that source. The ring's own noise comes from its impulse sensitivity (30 charge kicks in two transients) and `.noise` at 16 points of its cycle.

## Plots

All plots come from the sign-off run named above the results, and `tools/plots.py` draws them.

| Plot | What it shows |
|---|---|
| ![tuning at tt](tuning_tt.png) | Eight bands at the five preset taps at tt (vco bench, schematic). The grey band is 6.4 to 8.0 GHz |
| ![tuning at ss](tuning_ss.png) | The same at ss, 0.665 V and 100 °C |
| ![tuning at ff](tuning_ff.png) | The same at ff, 0.735 V and 0 °C |
| ![lock transient](lock_tt.png) | Phase error of the typical 250 MHz settling run after a 300 ps reference step, with the fitted step model (lock bench: schematic pump, PFD and filter, behavioural ring and divider fitted to their benches) |
| ![phase noise](phase_noise_ss.png) | Phase noise at 8.0 GHz by source at ss, the corner with the most jitter (model estimate) |
| ![power](power_tt.png) | Power at tt of the blocks that have their own figure: the ring (band 3 at the middle tap, vco bench), the buffer (buf bench), the divider at 8 GHz (div bench), and the whole PLL in lock at 8 GHz (lock bench, check run). The pump, PFD, bias, filter and phase window have no figure of their own |

## Doubled wire loads

Nothing analog is drawn on ASAP7, so the layout's effect is judged by doubling the estimated wire load on every local net, from 0.15 fF to 0.30 fF. `make wireloads` runs every bench at every corner at 0.30 fF (outside CI), and `tools/wireloads.py` writes `doc/wireloads.md`, which this section repeats.

The 1× figures are the sign-off run's (a clean-clone run of `.ci/run` on ec9739b). The 2× figures come from `make wireloads` on the same benches and cells, run beside `make crossings` on a machine with nothing else on it.

What the doubled load moves (model bench's band table, schematic): at the middle tap the fastest band slows by 1.6 % at tt, 1.8 % at ss and 1.4 % at ff, and the slowest band by about 0.1 %, so the band steps shrink a little and the overlap grows. The trim follows. The gain count moves by at most 5, except at ss where the 225 MHz target moves from band 1 to band 0 (gain count 286 to 301), the pump code by at most one step, the bandwidth after trim by at most 0.38 MHz and the phase margin by at most 0.4° (model). The ring and its bias stay at 74 to 78 % of the jitter variance (model), the ring stays at 67 to 72 % of the PLL's power in lock, the PLL's power in lock at tt rises from 3.242 to 3.276 mW, and the divider keeps its 40 % margin above the ring's new range. The pump's static phase error grows by about a third at every corner (spe_pump 36.0 ps at tt and 42.2 ps at ss), which leaves 7.8 ps of margin at ss. The buffer's duty error at ss rises from 3.65 to 3.96 % against 5 %, and the held loop's bandwidth keeps at least 0.44 MHz of margin at every corner. No row misses at 0.30 fF.

<!-- begin wireloads: generated by tools/datasheet.py from doc/wireloads.md; do not edit -->
1×: wire load 0.15 fF on each local net, run folders `build/ci_ec9739b/spec`.
2×: wire load 0.30 fF (`make wireloads`), run folders `build/wireloads/spec`; where a bench was run again on its own, its folder comes first and is read first.
Each figure is the worst at the corner; the margin is its distance inside the limit in the row's unit, negative outside. Figures come from the schematic, except the rows and lines marked model. A row whose bench gave no value at some corner is missing from values.csv; its other corners are read from the bench's log. The rows of the logic, driver and flow benches are not run at 2×, because the analog nets' wire load does not bear on the register-transfer logic, and the flow times the routed block with its own wires.

| Row | Limit | Corner | 1× | Margin 1× | 2× | Margin 2× | Change |
|---|---|---|---|---|---|---|---|
| band_low | at most 6.4 GHz | tt | 4.593 | 1.807 | 4.589 | 1.811 | −0.00458 |
| band_low | at most 6.4 GHz | ss | 3.794 | 2.606 | 3.789 | 2.611 | −0.00493 |
| band_low | at most 6.4 GHz | ff | 6.074 | 0.3264 | 6.069 | 0.3313 | −0.00491 |
| band_high | at least 8 GHz | tt | 11.06 | 3.058 | 10.88 | 2.877 | −0.1814 |
| band_high | at least 8 GHz | ss | 8.883 | 0.8828 | 8.72 | 0.72 | −0.1628 |
| band_high | at least 8 GHz | ff | 14.53 | 6.533 | 14.33 | 6.327 | −0.2068 |
| band_overlap | at least 20 % | tt | 73.59 | 53.59 | 74.2 | 54.2 | 0.615 |
| band_overlap | at least 20 % | ss | 73.57 | 53.57 | 73.99 | 53.99 | 0.4201 |
| band_overlap | at least 20 % | ff | 72.64 | 52.64 | 73.21 | 53.21 | 0.5759 |
| ugb | 9 to 15 MHz | tt | 11.35 | 2.346 | 11.45 | 2.453 | 0.107 |
| ugb | 9 to 15 MHz | ss | 11.52 | 2.523 | 11.16 | 2.165 | −0.358 |
| ugb | 9 to 15 MHz | ff | 9.965 | 0.965 | 9.98 | 0.98 | 0.015 |
| phase_margin | at least 45 deg | tt | 73.01 | 28.01 | 73.04 | 28.04 | 0.03 |
| phase_margin | at least 45 deg | ss | 69.93 | 24.93 | 70.06 | 25.06 | 0.13 |
| phase_margin | at least 45 deg | ff | 67.93 | 22.93 | 67.94 | 22.94 | 0.01 |
| jitter | at most 5 ps | tt | 1.868 | 3.132 | 1.655 | 3.345 | −0.213 |
| jitter | at most 5 ps | ss | 2.24 | 2.76 | 2.224 | 2.776 | −0.016 |
| jitter | at most 5 ps | ff | 1.355 | 3.645 | 1.334 | 3.666 | −0.021 |
| jitter_stretch | at most 4 ps | tt | 1.868 | 2.132 | 1.655 | 2.345 | −0.213 |
| jitter_stretch | at most 4 ps | ss | 2.24 | 1.76 | 2.224 | 1.776 | −0.016 |
| jitter_stretch | at most 4 ps | ff | 1.355 | 2.645 | 1.334 | 2.666 | −0.021 |
| lock_time | at most 6 us | tt | 4.975 | 1.025 | 4.98 | 1.02 | 0.005 |
| lock_time | at most 6 us | ss | 4.98 | 1.02 | 4.98 | 1.02 | 0 |
| lock_time | at most 6 us | ff | 5.545 | 0.455 | 5.57 | 0.43 | 0.025 |
| lock_typical | at least 1 | tt | 1 | 0 | 1 | 0 | 0 |
| lock_every_corner | at least 1 | tt | 1 | 0 | 1 | 0 | 0 |
| lock_every_corner | at least 1 | ss | 1 | 0 | 1 | 0 | 0 |
| lock_every_corner | at least 1 | ff | 1 | 0 | 1 | 0 | 0 |
| power | at most 20 mW | tt | 3.242 | 16.76 | 3.276 | 16.72 | 0.0338 |
| power_stretch | at most 14 mW | tt | 3.242 | 10.76 | 3.276 | 10.72 | 0.0338 |
| spur | at most -32 dBc | tt | −48.25 | 16.25 | −48.01 | 16.01 | 0.24 |
| spur | at most -32 dBc | ss | −46.45 | 14.45 | −46.52 | 14.52 | −0.07 |
| spur | at most -32 dBc | ff | −52.27 | 20.27 | −52.17 | 20.17 | 0.1 |
| spe_lock | -50 to 50 ps | tt | −8.429 | 41.57 | −8.256 | 41.74 | 0.173 |
| spe_lock | -50 to 50 ps | ss | −13.47 | 36.53 | −14.38 | 35.62 | −0.918 |
| spe_lock | -50 to 50 ps | ff | −4.689 | 45.31 | −5.167 | 44.83 | −0.478 |
| spe_pump | -50 to 50 ps | tt | 26.36 | 23.64 | 36.01 | 13.99 | 9.642 |
| spe_pump | -50 to 50 ps | ss | 32.12 | 17.88 | 42.2 | 7.796 | 10.08 |
| spe_pump | -50 to 50 ps | ff | 21.34 | 28.66 | −22.9 | 27.1 | −44.24 |
| model_agreement | at most 20 % | tt | 2.01 | 17.99 | 1.5 | 18.5 | −0.51 |
| model_agreement | at most 20 % | ss | 2.25 | 17.75 | 2.33 | 17.67 | 0.08 |
| model_agreement | at most 20 % | ff | 2.59 | 17.41 | 1.64 | 18.36 | −0.95 |
| pfd_pulse | at least 15 ps | tt | 29.38 | 14.38 | 38.59 | 23.59 | 9.203 |
| pfd_pulse | at least 15 ps | ss | 39.56 | 24.56 | 52.97 | 37.97 | 13.4 |
| pfd_pulse | at least 15 ps | ff | 23.44 | 8.442 | 30.12 | 15.12 | 6.677 |
| divider_top | at least 10 % | tt | 40 | 30 | 40 | 30 | 0 |
| divider_top | at least 10 % | ss | 40 | 30 | 40 | 30 | 0 |
| divider_top | at least 10 % | ff | 40 | 30 | 40 | 30 | 0 |
| divider_bottom | at least 10 % | tt | 60 | 50 | 60 | 50 | 0 |
| divider_bottom | at least 10 % | ss | 60 | 50 | 60 | 50 | 0 |
| divider_bottom | at least 10 % | ff | 60 | 50 | 60 | 50 | 0 |
| buffer_duty | at most 5 % | tt | 2.538 | 2.462 | 2.638 | 2.362 | 0.09981 |
| buffer_duty | at most 5 % | ss | 3.647 | 1.353 | 3.961 | 1.039 | 0.3142 |
| buffer_duty | at most 5 % | ff | 1.978 | 3.022 | 2.201 | 2.799 | 0.2234 |
| buffer_skew | at most 5 ps | tt | 1.921 | 3.079 | 2.211 | 2.789 | 0.29 |
| buffer_skew | at most 5 ps | ss | 2.378 | 2.622 | 2.699 | 2.301 | 0.321 |
| buffer_skew | at most 5 ps | ff | 1.594 | 3.406 | 1.801 | 3.199 | 0.207 |
| logic_bench | at most 0 | tt | 0 | 0 | not run | | |
| logic_reset | at most 0 | tt | 0 | 0 | not run | | |
| logic_setup_slack | at least 0 ns | tt | 0.0265 | 0.0265 | not run | | |
| logic_hold_slack | at least 0 ns | tt | 0.0173 | 0.0173 | not run | | |
| logic_violations | at most 0 | tt | 0 | 0 | not run | | |
| supply_drift | -1 to 1 % | tt | 0.2414 | 0.7586 | 0.2338 | 0.7662 | −0.00761 |
| supply_drift | -1 to 1 % | ss | −0.4676 | 0.5324 | −0.4789 | 0.5211 | −0.01122 |
| supply_drift | -1 to 1 % | ff | 0.1775 | 0.8225 | 0.1683 | 0.8317 | −0.009219 |
| held_band_drift | at most 2 % | tt | 0.9519 | 1.048 | 0.9186 | 1.081 | −0.03331 |
| held_band_drift | at most 2 % | ss | 1.13 | 0.8705 | 1.121 | 0.8794 | −0.00888 |
| held_band_drift | at most 2 % | ff | 0.999 | 1.001 | 0.9986 | 1.001 | −0.000391 |
| outer_gain | at least 0.8 | tt | 0.8284 | 0.02836 | 0.8284 | 0.02844 | 7.2e−05 |
| outer_gain | at least 0.8 | ss | 0.8606 | 0.06062 | 0.8609 | 0.06089 | 0.000272 |
| outer_gain | at least 0.8 | ff | 0.8372 | 0.03721 | 0.8372 | 0.03716 | −4.6e−05 |
| lock_200mhz | at least 1 | tt | 1 | 0 | 1 | 0 | 0 |
| lock_200mhz | at least 1 | ss | 1 | 0 | 1 | 0 | 0 |
| lock_200mhz | at least 1 | ff | 1 | 0 | 1 | 0 | 0 |
| spur_200mhz | at most -32 dBc | tt | −46.44 | 14.44 | −46.8 | 14.8 | −0.36 |
| spur_200mhz | at most -32 dBc | ss | −44.33 | 12.33 | −44.39 | 12.39 | −0.06 |
| spur_200mhz | at most -32 dBc | ff | −52.93 | 20.93 | −52.94 | 20.94 | −0.01 |
| spe_200mhz | -50 to 50 ps | tt | −8.873 | 41.13 | −9.673 | 40.33 | −0.8 |
| spe_200mhz | -50 to 50 ps | ss | −14.52 | 35.48 | −15.61 | 34.39 | −1.095 |
| spe_200mhz | -50 to 50 ps | ff | −4.953 | 45.05 | −4.623 | 45.38 | 0.33 |
| window_quiet | at most 0 | tt | 0 | 0 | 0 | 0 | 0 |
| window_quiet | at most 0 | ss | 0 | 0 | 0 | 0 | 0 |
| window_quiet | at most 0 | ff | 0 | 0 | 0 | 0 | 0 |
| window_quiet_200mhz | at most 0 | tt | 0 | 0 | 0 | 0 | 0 |
| window_quiet_200mhz | at most 0 | ss | 0 | 0 | 0 | 0 | 0 |
| window_quiet_200mhz | at most 0 | ff | 0 | 0 | 0 | 0 | 0 |
| hold_margin | at least 0 mV | tt | 120.2 | 120.2 | 118.8 | 118.8 | −1.43 |
| hold_margin | at least 0 mV | ss | 110.4 | 110.4 | 107.8 | 107.8 | −2.54 |
| hold_margin | at least 0 mV | ff | 67.11 | 67.11 | 68.17 | 68.17 | 1.06 |
| hold_ugb | 9 to 15 MHz | tt | 9.852 | 0.852 | 9.927 | 0.927 | 0.075 |
| hold_ugb | 9 to 15 MHz | ss | 9.562 | 0.562 | 9.441 | 0.441 | −0.121 |
| hold_ugb | 9 to 15 MHz | ff | 9.482 | 0.482 | 9.484 | 0.484 | 0.002 |
| lockwin_window | at least 65 ps | tt | 98 | 33 | 122 | 57 | 24 |
| lockwin_window | at least 65 ps | ss | 122 | 57 | 150 | 85 | 28 |
| lockwin_window | at least 65 ps | ff | 78 | 13 | 104 | 39 | 26 |
| lockwin_legal | at most 0 | tt | 0 | 0 | 0 | 0 | 0 |
| lockwin_legal | at most 0 | ss | 0 | 0 | 0 | 0 | 0 |
| lockwin_legal | at most 0 | ff | 0 | 0 | 0 | 0 | 0 |
| driver_bench | at most 0 | tt | 0 | 0 | not run | | |

Every row holds at 2×.

### The ring and its band bank

#### tt

Band frequencies (GHz) at the taps 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd, model bench:

| Band | 1× | 2× | Change at the middle tap |
|---|---|---|---|
| 0 | 7.701 8.423 9.341 10.283 11.061 | 7.577 8.287 9.190 10.115 10.880 | -1.62 % |
| 1 | 7.057 7.724 8.574 9.448 10.170 | 6.981 7.641 8.482 9.346 10.062 | -1.07 % |
| 2 | 6.477 7.092 7.876 8.685 9.357 | 6.414 7.023 7.800 8.600 9.264 | -0.96 % |
| 3 | 6.006 6.578 7.309 8.062 8.689 | 5.974 6.543 7.270 8.019 8.642 | -0.53 % |
| 4 | 5.553 6.081 6.758 7.455 8.035 | 5.507 6.031 6.701 7.391 7.966 | -0.84 % |
| 5 | 5.199 5.694 6.328 6.981 7.526 | 5.175 5.668 6.299 6.949 7.491 | -0.46 % |
| 6 | 4.870 5.334 5.927 6.539 7.049 | 4.850 5.312 5.902 6.512 7.020 | -0.42 % |
| 7 | 4.594 5.031 5.590 6.167 6.649 | 4.589 5.026 5.585 6.162 6.642 | -0.09 % |

| Reference | Figure | 1× | 2× |
|---|---|---|---|
| 200 MHz | band | 5 | 5 |
| 200 MHz | gain count | 309 | 307 |
| 200 MHz | pump code | 39 | 39 |
| 200 MHz | unity gain (MHz) | 11.58 | 11.53 |
| 200 MHz | phase margin (deg) | 73.01 | 73.04 |
| 225 MHz | band | 3 | 3 |
| 225 MHz | gain count | 316 | 315 |
| 225 MHz | pump code | 34 | 34 |
| 225 MHz | unity gain (MHz) | 11.48 | 11.45 |
| 225 MHz | phase margin (deg) | 73.82 | 73.84 |
| 250 MHz | band | 2 | 2 |
| 250 MHz | gain count | 306 | 303 |
| 250 MHz | pump code | 31 | 32 |
| 250 MHz | unity gain (MHz) | 11.35 | 11.6 |
| 250 MHz | phase margin (deg) | 74.44 | 74.32 |

| Figure | 1× | 2× |
|---|---|---|
| jitter from the ring (ps rms, model) | 1.007 | 0.993 |
| jitter from the ring bias (ps rms, model) | 1.314 | 1.015 |
| jitter, total (ps rms, model) | 1.868 | 1.655 |
| ring and its bias, share of the jitter variance (%, model) | 78.54 | 73.61 |
| ring power over the PLL's in lock (%; band 3 at the middle tap against 8 GHz) | 71.1 | 70.48 |
| ring power, band 3 at the middle tap (mW) | 2.305 | 2.309 |
| PLL power in lock at 8 GHz (mW) | 3.242 | 3.276 |
| divider bench's ring, lowest (GHz) | 4.593 | 4.588 |
| divider bench's ring, highest (GHz) | 11.05 | 10.87 |
| divider margin above the ring (%) | 40 | 40 |
| divider margin below the ring (%) | 60 | 60 |

#### ss

Band frequencies (GHz) at the taps 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd, model bench:

| Band | 1× | 2× | Change at the middle tap |
|---|---|---|---|
| 0 | 6.277 6.858 7.571 8.298 8.883 | 6.163 6.733 7.434 8.146 8.721 | -1.81 % |
| 1 | 5.770 6.308 6.971 7.647 8.194 | 5.698 6.231 6.885 7.553 8.092 | -1.23 % |
| 2 | 5.308 5.805 6.418 7.045 7.553 | 5.250 5.741 6.347 6.966 7.468 | -1.11 % |
| 3 | 4.934 5.397 5.969 6.555 7.029 | 4.903 5.363 5.932 6.514 6.985 | -0.62 % |
| 4 | 4.568 4.997 5.527 6.070 6.510 | 4.524 4.949 5.474 6.011 6.447 | -0.96 % |
| 5 | 4.284 4.686 5.184 5.694 6.108 | 4.261 4.661 5.157 5.664 6.075 | -0.52 % |
| 6 | 4.017 4.395 4.862 5.340 5.728 | 3.999 4.374 4.839 5.314 5.701 | -0.47 % |
| 7 | 3.795 4.151 4.592 5.044 5.410 | 3.790 4.146 4.586 5.037 5.403 | -0.13 % |

| Reference | Figure | 1× | 2× |
|---|---|---|---|
| 200 MHz | band | 2 | 2 |
| 200 MHz | gain count | 297 | 294 |
| 200 MHz | pump code | 41 | 41 |
| 200 MHz | unity gain (MHz) | 11.85 | 11.74 |
| 200 MHz | phase margin (deg) | 69.93 | 70.06 |
| 225 MHz | band | 1 | 0 |
| 225 MHz | gain count | 286 | 301 |
| 225 MHz | pump code | 37 | 36 |
| 225 MHz | unity gain (MHz) | 11.52 | 11.69 |
| 225 MHz | phase margin (deg) | 70.79 | 70.59 |
| 250 MHz | band | 0 | 0 |
| 250 MHz | gain count | 277 | 272 |
| 250 MHz | pump code | 35 | 35 |
| 250 MHz | unity gain (MHz) | 11.55 | 11.16 |
| 250 MHz | phase margin (deg) | 71.09 | 71.52 |

| Figure | 1× | 2× |
|---|---|---|
| jitter from the ring (ps rms, model) | 1.252 | 1.266 |
| jitter from the ring bias (ps rms, model) | 1.555 | 1.534 |
| jitter, total (ps rms, model) | 2.24 | 2.224 |
| ring and its bias, share of the jitter variance (%, model) | 79.43 | 79.98 |
| ring power over the PLL's in lock (%; band 3 at the middle tap against 8 GHz) | 67.99 | 66.9 |
| ring power, band 3 at the middle tap (mW) | 1.571 | 1.574 |
| PLL power in lock at 8 GHz (mW) | 2.31 | 2.352 |
| divider bench's ring, lowest (GHz) | 3.794 | 3.789 |
| divider bench's ring, highest (GHz) | 8.878 | 8.717 |
| divider margin above the ring (%) | 40 | 40 |
| divider margin below the ring (%) | 60 | 60 |

#### ff

Band frequencies (GHz) at the taps 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd, model bench:

| Band | 1× | 2× | Change at the middle tap |
|---|---|---|---|
| 0 | 10.294 11.227 12.411 13.604 14.547 | 10.150 11.072 12.236 13.411 14.343 | -1.41 % |
| 1 | 9.419 10.286 11.384 12.498 13.385 | 9.330 10.190 11.278 12.381 13.258 | -0.93 % |
| 2 | 8.634 9.435 10.451 11.484 12.308 | 8.562 9.356 10.361 11.384 12.201 | -0.86 % |
| 3 | 7.991 8.735 9.680 10.644 11.413 | 7.955 8.689 9.636 10.588 11.360 | -0.45 % |
| 4 | 7.379 8.068 8.943 9.836 10.549 | 7.327 8.009 8.877 9.762 10.469 | -0.74 % |
| 5 | 6.896 7.540 8.359 9.194 9.863 | 6.870 7.510 8.326 9.157 9.823 | -0.39 % |
| 6 | 6.451 7.053 7.818 8.600 9.225 | 6.428 7.027 7.790 8.570 9.192 | -0.36 % |
| 7 | 6.075 6.641 7.361 8.097 8.687 | 6.070 6.635 7.356 8.091 8.680 | -0.07 % |

| Reference | Figure | 1× | 2× |
|---|---|---|---|
| 200 MHz | band | 7 | 7 |
| 200 MHz | gain count | 350 | 349 |
| 200 MHz | pump code | 34 | 34 |
| 200 MHz | unity gain (MHz) | 9.965 | 9.98 |
| 200 MHz | phase margin (deg) | 67.93 | 67.94 |
| 225 MHz | band | 7 | 7 |
| 225 MHz | gain count | 311 | 311 |
| 225 MHz | pump code | 34 | 34 |
| 225 MHz | unity gain (MHz) | 11.84 | 11.84 |
| 225 MHz | phase margin (deg) | 69.37 | 69.37 |
| 250 MHz | band | 6 | 6 |
| 250 MHz | gain count | 297 | 296 |
| 250 MHz | pump code | 32 | 33 |
| 250 MHz | unity gain (MHz) | 11.92 | 12.24 |
| 250 MHz | phase margin (deg) | 70.23 | 70.28 |

| Figure | 1× | 2× |
|---|---|---|
| jitter from the ring (ps rms, model) | 0.739 | 0.728 |
| jitter from the ring bias (ps rms, model) | 0.944 | 0.928 |
| jitter, total (ps rms, model) | 1.355 | 1.334 |
| ring and its bias, share of the jitter variance (%, model) | 78.28 | 78.18 |
| ring power over the PLL's in lock (%; band 3 at the middle tap against 8 GHz) | 71.93 | 71.66 |
| ring power, band 3 at the middle tap (mW) | 3.91 | 3.916 |
| PLL power in lock at 8 GHz (mW) | 5.437 | 5.464 |
| divider bench's ring, lowest (GHz) | 6.073 | 6.068 |
| divider bench's ring, highest (GHz) | 14.52 | 14.32 |
| divider margin above the ring (%) | 40 | 40 |
| divider margin below the ring (%) | 60 | 60 |
<!-- end wireloads -->

## Crossings

`make crossings` runs each block's shortest bench once under each crossing of the specification's ranges (outside CI), and `tools/crossings.py` writes `doc/crossings.md`, which this section repeats.

The crossings ran on ec9739b, the sign-off run's benches and cells, four side by side with two cores each and beside `make wireloads`. None of these misses is mended yet, and each stands in `signoff/pending`:

- With ff transistors at 0 °C and 0.735 V and the slow passives, the ring runs slow: the fastest band reaches 7.959 GHz at the top tap, against 8.0 GHz, so the model bench finds no band for 250 MHz and gives no bandwidth, phase margin or jitter there.
- The ring's secant gain between the outer taps falls to 0.754 of the trimmed inner-tap gain at ss and 0 °C, 0.739 at ff, 100 °C and 0.665 V, and 0.641 with ss transistors and the fast passives, against 0.8 (outer_gain, a project row of the vco bench).
- The ring's drift rows miss where the passives move against the transistors: supply_drift −2.93 and +1.91 % against ±1 %, held_band_drift 6.33 and 5.43 % against 2 %. They hold at ss and 0 °C and at ff, 100 °C and 0.665 V.

The slowest band covers 6.4 GHz under every crossing, and the PFD pulse, both divider margins, the buffer, the phase window, the loop's bandwidth and phase margin where a band is found, and the lock time hold under every crossing.

<!-- begin crossings: generated by tools/datasheet.py from doc/crossings.md; do not edit -->
Each block's shortest bench, run once under each crossing of the specification's ranges (`make crossings`, run folder `build/crossings`). Blocks and benches: pfd by pfd, bias by model, cp by model, lf by model, vco by vco, div2 by div, clkbuf by buf, lockwin by lockwin.

| Crossing | Configuration | Corner | Settings | What it is |
|---|---|---|---|---|
| ss_cold | `signoff/ferry.toml` | ss | temp=0 | ss transistors at 0 C, 0.665 V, slow passives |
| ff_hot_low | `signoff/ferry.toml` | ff | temp=100 vdd=0.665 | ff transistors at 100 C and 0.665 V, fast passives |
| ss_fast_passives | `tools/crossings.toml` | ss_fast_passives | its own | ss transistors, 100 C, 0.665 V, with the passives of ff (rfac 0.63, cfac 0.66) |
| ff_slow_passives | `tools/crossings.toml` | ff_slow_passives | its own | ff transistors, 0 C, 0.735 V, with the passives of ss (rfac 1.37, cfac 1.34) |

Commands, run side by side from the project's root by `python3 tools/crossings.py --run`:

```
signoff sim signoff/ferry.toml buf div lockwin model pfd vco --corner ss -j 2 --out build/crossings/ss_cold --at temp=0
signoff sim signoff/ferry.toml buf div lockwin model pfd vco --corner ff -j 2 --out build/crossings/ff_hot_low --at temp=100 --at vdd=0.665
signoff sim tools/crossings.toml buf div lockwin model pfd vco --corner ss_fast_passives -j 2 --out build/crossings/ss_fast_passives
signoff sim tools/crossings.toml buf div lockwin model pfd vco --corner ff_slow_passives -j 2 --out build/crossings/ff_slow_passives
```

Each cell is the worst figure under the crossing, with its margin inside the limit in brackets. Figures come from the schematic, except the model bench's rows, which come from the loop model on the schematic's band curves and pump currents.

| Row | Limit | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| band_low | at most 6.4 GHz | 3.737 (2.663) | 5.973 (0.4271) | 6.285 (0.1147) | 3.105 (3.295) |
| band_high | at least 8 GHz | 9.083 (1.083) | 13.52 (5.524) | 13.34 (5.342) | 7.959 (−0.04069, **miss**) |
| band_overlap | at least 20 % | 74.5 (54.5) | 70.63 (50.63) | 68.64 (48.64) | 73.89 (53.89) |
| ugb | 9 to 15 MHz | 10.9 (1.896) | 12.61 (2.388) | 9.583 (0.583) | 10.96 (1.956) |
| phase_margin | at least 45 deg | 70.95 (25.95) | 68.28 (23.28) | 67.76 (22.76) | 70.98 (25.98) |
| jitter | at most 5 ps | 2.143 (2.857) | 1.596 (3.404) | 1.461 (3.539) | none |
| lock_time | at most 6 us | 5 (1) | 5.455 (0.545) | 5.51 (0.49) | 5.44 (0.56) |
| pfd_pulse | at least 15 ps | 35.88 (20.88) | 28.35 (13.35) | 39.56 (24.56) | 23.44 (8.442) |
| divider_top | at least 10 % | 40 (30) | 40 (30) | 40 (30) | 40 (30) |
| divider_bottom | at least 10 % | 60 (50) | 60 (50) | 60 (50) | 60 (50) |
| buffer_duty | at most 5 % | 3.903 (1.097) | 2.713 (2.287) | 3.322 (1.678) | 2.068 (2.932) |
| buffer_skew | at most 5 ps | 2.484 (2.516) | 1.97 (3.03) | 2.361 (2.639) | 1.594 (3.406) |
| supply_drift | -1 to 1 % | −0.4676 (0.5324) | −0.7422 (0.2578) | −2.934 (−1.934, **miss**) | 1.911 (−0.9106, **miss**) |
| held_band_drift | at most 2 % | 1.13 (0.8705) | 1.056 (0.9441) | 6.334 (−4.334, **miss**) | 5.434 (−3.434, **miss**) |
| outer_gain | at least 0.8 | 0.7536 (−0.04639, **miss**) | 0.739 (−0.06097, **miss**) | 0.6415 (−0.1585, **miss**) | 0.8406 (0.04055) |
| lockwin_window | at least 65 ps | 118 (53) | 96 (31) | 122 (57) | 78 (13) |
| lockwin_legal | at most 0 | 0 (0) | 0 (0) | 0 (0) | 0 (0) |

Rows that miss or give no figure: band_high under ff_slow_passives, jitter under ff_slow_passives, supply_drift under ss_fast_passives, supply_drift under ff_slow_passives, held_band_drift under ss_fast_passives, held_band_drift under ff_slow_passives, outer_gain under ss_cold, outer_gain under ff_hot_low, outer_gain under ss_fast_passives.
<!-- end crossings -->

## Open items

Every row of the specification and every project row is met in the sign-off run, whose last line is SIGNOFF PASS. `signoff/pending`, which CI prints, lists what runs outside CI found and is not mended yet: the crossing misses above (crossing_band_high, crossing_outer_gain, crossing_ring_drift). No row misses at the doubled wire load.
