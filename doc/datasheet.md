# Ferry-TXclock datasheet

Transmit clock PLL for the serializer of a multi-lane serial-link transmitter: 6.4 to 8.0 GHz from a 200 to 250 MHz reference, divide ratio 32, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 100 °C.

This is a pre-layout design. Nothing analog is drawn yet, so every figure comes from schematic simulation in ngspice with an estimated wire load of 0.15 fF on each local net, or from the loop model fed by schematic runs where it says model. The sign-off verdict is SIGNOFF OPEN: the rows and parts still open are listed under Open items, each with its best figure.

## What the IP is

A type-II third-order charge-pump PLL. A dynamic tri-state PFD drives an 8-bit binary-weighted current-steering pump into a passive R1/C1/C2 filter (10 kΩ, 16 pF, 0.2 pF). The filter's vctrl tunes a three-stage current-starved ring with a 3-bit band bank. Five TSPC divide-by-2 stages divide by 32, and an inverter-chain buffer drives true and complement outputs into the serializer's 20 fF load on each.

The ring's gain spreads several times over corners, so the loop is held in place by calibration. The calibration logic picks one of the eight bands by counting the divided ring against the reference. It then measures that band's gain between two preset vctrl taps and sets the pump code so that Icp·Kvco, and with it the bandwidth and the phase margin, stays at its target. The pump's unit current is set by a voltage across a resistor of R1's kind, so Icp·R1 does not move with the resistor spread. The loop is designed for a 12 MHz unity-gain bandwidth with C1/C2 = 18.

```
 ref ──► pfd ──up/dn──► cp ──► lf (R1 C1 C2, presets) ──vctrl──► vco (ring, 3-bit bank) ──► clkbuf ──► clk_p, clk_n
          ▲   │ up/dn    ▲ code[7:0]      ▲ preset                    │ band[2:0]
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
| `code0` … `code7` | in | Pump code |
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

KCAL holds Icp·Kvco at its target for one reference frequency: 12039 at 200 MHz, 10702 at 225 MHz and 9631 at 250 MHz (`model/trim.py`, `kcal_for`). It aims the trimmed unity-gain bandwidth at 11.25 MHz, below the 12 MHz nominal, because a loop trimmed at one end of the temperature and supply range and held at another moves by up to about −15 and +28 % (hold bench), and 11.25 MHz with a filter of C1/C2 = 80 keeps every held point within 9 to 15 MHz at every corner. Write KCAL, BAND and PUMP with CTRL.run clear, because they cross into the reference domain bit by bit.

## Start-up sequence

1. Hold `rst_n` low until the supply and the reference are up, then release it. CTRL.run resets to 1, so calibration starts at once with KCAL for 200 MHz.
2. For another reference, clear CTRL.run, write KCAL for that reference, and set CTRL.run.
3. The logic raises `en` and holds vctrl at the middle tap with `settle` high for 224 reference cycles, while the ring's bias filter charges.
4. A binary band search counts div16 against the reference; the band nearer the target is then chosen on div4.
5. The gain of that band is counted on div4 at the 0.36 and 0.64 taps, and the pump code is min(255, round(KCAL / Δ)).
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
Run: clean-clone sign-off run of .ci/run on a465a09. Generated by tools/datasheet.py from its values.csv and bench logs.

| Row | Limit | tt | ss | ff | Least margin | From | Status |
|---|---|---|---|---|---|---|---|
| band_low | at most 6.4 GHz | 4.523 | 3.729 | 6.013 | 0.387 | vco bench, schematic | met |
| band_high | at least 8 GHz | 11.05 | 8.884 | 14.58 | 0.8838 | vco bench, schematic | met |
| band_overlap | at least 20 % | 70.55 | 70.98 | 69.39 | 49.39 | vco bench, schematic | met |
| ugb | 9 to 15 MHz | 12.33 to 12.64 | 11.77 to 11.95 | 12.37 to 14.15 | 0.853 | model bench, model | met |
| phase_margin | at least 45 deg | 60.89 to 61.67 | 55.01 to 55.7 | 55.87 to 58.21 | 10.01 | model bench, model | met |
| jitter | at most 5 ps | 1.7 | 2.297 | 1.38 | 2.703 | model bench, model | met |
| jitter_stretch | at most 4 ps | 1.7 | 2.297 | 1.38 | 1.703 | model bench, model | stretch, printed only |
| lock_time | at most 6 us | 5.08 | 5.01 | 5.155 | 0.845 | model bench, model | met |
| lock_typical | at least 1 | 1 |  |  | 0 | lock bench, schematic | met |
| lock_every_corner | at least 1 | 1 | 1 | 1 | 0 | lock bench, schematic | met |
| power | at most 20 mW | 2.733 |  |  | 17.27 | lock bench, schematic | met |
| power_stretch | at most 14 mW | 2.733 |  |  | 11.27 | lock bench, schematic | stretch, printed only |
| spur | at most -32 dBc | −58.81 | −51.51 | −86.49 | 19.51 | lock bench, schematic | met |
| spe_lock | -50 to 50 ps | −5.766 | −14.84 | −2.676 | 35.16 | lock bench, schematic | met |
| spe_pump | -50 to 50 ps | 42.79 | 58.54 | none | none at some corner | cp bench, schematic | pending |
| model_agreement | at most 20 % | 5.55 | 5.12 | 6.42 | 13.58 | lock bench, schematic | met |
| pfd_pulse | at least 15 ps | 29.38 | 39.56 | 23.44 | 8.442 | pfd bench, schematic | met |
| divider_top | at least 10 % | 40 | 40 | 40 | 30 | div bench, schematic | met |
| divider_bottom | at least 10 % | 60 | 60 | 60 | 50 | div bench, schematic | met |
| buffer_duty | at most 5 % | 2.87 | 4.171 | 2.241 | 0.8289 | buf bench, schematic | met |
| buffer_skew | at most 5 ps | 1.779 | 2.163 | 1.459 | 2.837 | buf bench, schematic | met |
| logic_bench | at most 0 | 0 |  |  | 0 | logic bench, RTL under Icarus | met |
| logic_reset | at most 0 | 0 |  |  | 0 | logic bench, RTL under Icarus | met |
| logic_setup_slack | at least 0 ns | none |  |  | none at some corner | flow, not built | pending |
| logic_hold_slack | at least 0 ns | none |  |  | none at some corner | flow, not built | pending |
| logic_violations | at most 0 | none |  |  | none at some corner | flow, not built | pending |
| supply_drift | -1 to 1 % | 0.8539 | −0.8898 | 0.6856 | 0.1102 | vco bench, schematic | met |
| held_band_drift | at most 2 % | 2.109 | 1.267 | 2.248 | −0.2475 | vco bench, schematic | pending |
| outer_gain | at least 0.8 | 0.8248 | 0.8603 | 0.8329 | 0.02475 | vco bench, schematic | met |
| lock_200mhz | at least 1 | 1 | 1 | 1 | 0 | lock bench, schematic | met |
| spur_200mhz | at most -32 dBc | −57.61 | −48.16 | −70.86 | 16.16 | lock bench, schematic | met |
| spe_200mhz | -50 to 50 ps | −6.282 | −17.43 | −2.877 | 32.57 | lock bench, schematic | met |
| window_quiet | at most 0 | 0 | 0 | 0 | 0 | lock bench, schematic | met |
| window_quiet_200mhz | at most 0 | 0 | 0 | 0 | 0 | lock bench, schematic | met |
| hold_margin | at least 0 mV | 115.5 | 100.1 | 83.32 | 83.32 | hold bench, schematic | met |
| hold_ugb | 9 to 15 MHz | 10.55 to 14.21 | 9.549 to 12.86 | 11.12 to 16.29 | −1.285 | hold bench, model | pending |
| lockwin_window | at least 65 ps | 98 | 122 | 78 | 13 | lockwin bench, schematic | met |
| lockwin_legal | at most 0 | 0 | 0 | 0 | 0 | lockwin bench, schematic | met |
| driver_bench | at most 0 | 0 |  |  | 0 | driver, schematic | met |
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

The 1× figures are the sign-off run's (a clean-clone run of `.ci/run` on a465a09). The 2× figures come from `make wireloads` on aa3b238, whose benches and cells are those of a465a09, run alone on the machine in 12 minutes. The cp bench stops at ff at both wire loads ("timestep too small", listed under spe_pump), so spe_pump has no figure at ff.

What the doubled load moves (model bench's band table, schematic): at the middle tap the fast bands slow by up to 1.7 % at tt, 1.9 % at ss and 1.5 % at ff (band 0), and the slowest band by about 0.1 %; the band overlap grows by 0.6 to 0.8 % of a band, and the outer-tap gain ratio and the supply shift move by under 0.001 and 0.04 %. The trim follows: the gain count moves by 1 to 5, and at ss the 225 MHz target moves from band 1 to band 0 (gain count 274 to 290); the pump code moves by one or two steps, and the bandwidth after trim by at most 0.24 MHz and the phase margin by at most 0.2° (model). The ring and its bias stay at 71 to 78 % of the jitter variance (model), the PLL's power in lock at tt rises from 2.733 to 2.769 mW, and the divider keeps its 40 % margin above the ring's new range. Among the rows the pump's static phase error moves most. spe_pump rises from 42.8 to 51.8 ps at tt, past its 50 ps limit, and swings from +58.5 to −67.3 ps at ss, so the pump's mismatch is sensitive to the load on its nodes. The row is pending at 1× already, and the pump repair in `signoff/pending` is aimed at it. Every other row that holds at 0.15 fF holds at 0.30 fF, and the rest that miss at 2× are the ones pending at 1× (held_band_drift at tt and ff, hold_ugb at ff).

<!-- begin wireloads: generated by tools/datasheet.py from doc/wireloads.md; do not edit -->
1×: wire load 0.15 fF on each local net, run folders `build/ci_a465a09/spec`.
2×: wire load 0.30 fF (`make wireloads`), run folders `build/wireloads/spec`; where a bench was run again on its own, its folder comes first and is read first.
Each figure is the worst at the corner; the margin is its distance inside the limit in the row's unit, negative outside. Figures come from the schematic, except the rows and lines marked model. A row whose bench gave no value at some corner is missing from values.csv; its other corners are read from the bench's log. The rows of the logic, driver and flow benches are not run at 2×, because the analog nets' wire load does not bear on the register-transfer logic, and the flow times the routed block with its own wires.

| Row | Limit | Corner | 1× | Margin 1× | 2× | Margin 2× | Change |
|---|---|---|---|---|---|---|---|
| band_low | at most 6.4 GHz | tt | 4.523 | 1.877 | 4.52 | 1.88 | −0.00364 |
| band_low | at most 6.4 GHz | ss | 3.729 | 2.671 | 3.725 | 2.675 | −0.00408 |
| band_low | at most 6.4 GHz | ff | 6.013 | 0.387 | 6.009 | 0.3911 | −0.00408 |
| band_high | at least 8 GHz | tt | 11.05 | 3.053 | 10.86 | 2.856 | −0.1968 |
| band_high | at least 8 GHz | ss | 8.884 | 0.8838 | 8.709 | 0.7087 | −0.1751 |
| band_high | at least 8 GHz | ff | 14.58 | 6.576 | 14.35 | 6.35 | −0.2265 |
| band_overlap | at least 20 % | tt | 70.55 | 50.55 | 71.38 | 51.38 | 0.8216 |
| band_overlap | at least 20 % | ss | 70.98 | 50.98 | 71.55 | 51.55 | 0.571 |
| band_overlap | at least 20 % | ff | 69.39 | 49.39 | 70.08 | 50.08 | 0.6913 |
| ugb | 9 to 15 MHz | tt | 12.64 | 2.358 | 12.57 | 2.428 | −0.07 |
| ugb | 9 to 15 MHz | ss | 11.77 | 2.773 | 11.65 | 2.647 | −0.126 |
| ugb | 9 to 15 MHz | ff | 14.15 | 0.853 | 14.13 | 0.866 | −0.013 |
| phase_margin | at least 45 deg | tt | 60.89 | 15.89 | 60.94 | 15.94 | 0.05 |
| phase_margin | at least 45 deg | ss | 55.01 | 10.01 | 54.88 | 9.88 | −0.13 |
| phase_margin | at least 45 deg | ff | 55.87 | 10.87 | 55.88 | 10.88 | 0.01 |
| jitter | at most 5 ps | tt | 1.7 | 3.3 | 1.691 | 3.309 | −0.009 |
| jitter | at most 5 ps | ss | 2.297 | 2.703 | 2.244 | 2.756 | −0.053 |
| jitter | at most 5 ps | ff | 1.38 | 3.62 | 1.378 | 3.622 | −0.002 |
| jitter_stretch | at most 4 ps | tt | 1.7 | 2.3 | 1.691 | 2.309 | −0.009 |
| jitter_stretch | at most 4 ps | ss | 2.297 | 1.703 | 2.244 | 1.756 | −0.053 |
| jitter_stretch | at most 4 ps | ff | 1.38 | 2.62 | 1.378 | 2.622 | −0.002 |
| lock_time | at most 6 us | tt | 5.08 | 0.92 | 5.105 | 0.895 | 0.025 |
| lock_time | at most 6 us | ss | 5.01 | 0.99 | 5.02 | 0.98 | 0.01 |
| lock_time | at most 6 us | ff | 5.155 | 0.845 | 5.175 | 0.825 | 0.02 |
| lock_typical | at least 1 | tt | 1 | 0 | 1 | 0 | 0 |
| lock_every_corner | at least 1 | tt | 1 | 0 | 1 | 0 | 0 |
| lock_every_corner | at least 1 | ss | 1 | 0 | 1 | 0 | 0 |
| lock_every_corner | at least 1 | ff | 1 | 0 | 1 | 0 | 0 |
| power | at most 20 mW | tt | 2.733 | 17.27 | 2.769 | 17.23 | 0.0363 |
| power_stretch | at most 14 mW | tt | 2.733 | 11.27 | 2.769 | 11.23 | 0.0363 |
| spur | at most -32 dBc | tt | −58.81 | 26.81 | −62.71 | 30.71 | −3.9 |
| spur | at most -32 dBc | ss | −51.51 | 19.51 | −53.91 | 21.91 | −2.4 |
| spur | at most -32 dBc | ff | −86.49 | 54.49 | −63.43 | 31.43 | 23.06 |
| spe_lock | -50 to 50 ps | tt | −5.766 | 44.23 | −6.175 | 43.83 | −0.409 |
| spe_lock | -50 to 50 ps | ss | −14.84 | 35.16 | −15.44 | 34.56 | −0.605 |
| spe_lock | -50 to 50 ps | ff | −2.676 | 47.32 | −2.502 | 47.5 | 0.174 |
| spe_pump | -50 to 50 ps | tt | 42.79 | 7.213 | 51.84 | −1.845 **miss** | 9.058 |
| spe_pump | -50 to 50 ps | ss | 58.54 | −8.541 **miss** | −67.27 | −17.27 **miss** | −125.8 |
| spe_pump | -50 to 50 ps | ff | none | none | none | none | none |
| model_agreement | at most 20 % | tt | 5.55 | 14.45 | 2.76 | 17.24 | −2.79 |
| model_agreement | at most 20 % | ss | 5.12 | 14.88 | 4.1 | 15.9 | −1.02 |
| model_agreement | at most 20 % | ff | 6.42 | 13.58 | 3.76 | 16.24 | −2.66 |
| pfd_pulse | at least 15 ps | tt | 29.38 | 14.38 | 38.59 | 23.59 | 9.203 |
| pfd_pulse | at least 15 ps | ss | 39.56 | 24.56 | 52.97 | 37.97 | 13.4 |
| pfd_pulse | at least 15 ps | ff | 23.44 | 8.442 | 30.12 | 15.12 | 6.677 |
| divider_top | at least 10 % | tt | 40 | 30 | 40 | 30 | 0 |
| divider_top | at least 10 % | ss | 40 | 30 | 40 | 30 | 0 |
| divider_top | at least 10 % | ff | 40 | 30 | 40 | 30 | 0 |
| divider_bottom | at least 10 % | tt | 60 | 50 | 60 | 50 | 0 |
| divider_bottom | at least 10 % | ss | 60 | 50 | 60 | 50 | 0 |
| divider_bottom | at least 10 % | ff | 60 | 50 | 60 | 50 | 0 |
| buffer_duty | at most 5 % | tt | 2.87 | 2.13 | 3.235 | 1.765 | 0.3652 |
| buffer_duty | at most 5 % | ss | 4.171 | 0.8289 | 4.825 | 0.1755 | 0.6534 |
| buffer_duty | at most 5 % | ff | 2.241 | 2.759 | 2.562 | 2.438 | 0.3215 |
| buffer_skew | at most 5 ps | tt | 1.779 | 3.221 | 2.022 | 2.978 | 0.243 |
| buffer_skew | at most 5 ps | ss | 2.163 | 2.837 | 2.477 | 2.523 | 0.314 |
| buffer_skew | at most 5 ps | ff | 1.459 | 3.541 | 1.63 | 3.37 | 0.1713 |
| logic_bench | at most 0 | tt | 0 | 0 | not run | | |
| logic_reset | at most 0 | tt | 0 | 0 | not run | | |
| logic_setup_slack | at least 0 ns | tt | none | none | not run | | |
| logic_hold_slack | at least 0 ns | tt | none | none | not run | | |
| logic_violations | at most 0 | tt | none | none | not run | | |
| supply_drift | -1 to 1 % | tt | 0.8539 | 0.1461 | 0.8362 | 0.1638 | −0.0177 |
| supply_drift | -1 to 1 % | ss | −0.8898 | 0.1102 | −0.9201 | 0.07992 | −0.03023 |
| supply_drift | -1 to 1 % | ff | 0.6856 | 0.3144 | 0.6695 | 0.3305 | −0.01609 |
| held_band_drift | at most 2 % | tt | 2.109 | −0.1085 **miss** | 2.076 | −0.07587 **miss** | −0.03264 |
| held_band_drift | at most 2 % | ss | 1.267 | 0.7329 | 1.275 | 0.7254 | 0.00755 |
| held_band_drift | at most 2 % | ff | 2.248 | −0.2475 **miss** | 2.219 | −0.2194 **miss** | −0.02814 |
| outer_gain | at least 0.8 | tt | 0.8248 | 0.02475 | 0.8249 | 0.02494 | 0.000186 |
| outer_gain | at least 0.8 | ss | 0.8603 | 0.06031 | 0.8608 | 0.06078 | 0.000469 |
| outer_gain | at least 0.8 | ff | 0.8329 | 0.03287 | 0.8331 | 0.03314 | 0.000271 |
| lock_200mhz | at least 1 | tt | 1 | 0 | 1 | 0 | 0 |
| lock_200mhz | at least 1 | ss | 1 | 0 | 1 | 0 | 0 |
| lock_200mhz | at least 1 | ff | 1 | 0 | 1 | 0 | 0 |
| spur_200mhz | at most -32 dBc | tt | −57.61 | 25.61 | −62.7 | 30.7 | −5.09 |
| spur_200mhz | at most -32 dBc | ss | −48.16 | 16.16 | −48.83 | 16.83 | −0.67 |
| spur_200mhz | at most -32 dBc | ff | −70.86 | 38.86 | −60.79 | 28.79 | 10.07 |
| spe_200mhz | -50 to 50 ps | tt | −6.282 | 43.72 | −6.783 | 43.22 | −0.501 |
| spe_200mhz | -50 to 50 ps | ss | −17.43 | 32.57 | −19.31 | 30.69 | −1.879 |
| spe_200mhz | -50 to 50 ps | ff | −2.877 | 47.12 | −2.575 | 47.42 | 0.302 |
| window_quiet | at most 0 | tt | 0 | 0 | 0 | 0 | 0 |
| window_quiet | at most 0 | ss | 0 | 0 | 0 | 0 | 0 |
| window_quiet | at most 0 | ff | 0 | 0 | 0 | 0 | 0 |
| window_quiet_200mhz | at most 0 | tt | 0 | 0 | 0 | 0 | 0 |
| window_quiet_200mhz | at most 0 | ss | 0 | 0 | 0 | 0 | 0 |
| window_quiet_200mhz | at most 0 | ff | 0 | 0 | 0 | 0 | 0 |
| hold_margin | at least 0 mV | tt | 115.5 | 115.5 | 113.5 | 113.5 | −2.07 |
| hold_margin | at least 0 mV | ss | 100.1 | 100.1 | 100.2 | 100.2 | 0.13 |
| hold_margin | at least 0 mV | ff | 83.32 | 83.32 | 84.36 | 84.36 | 1.04 |
| hold_ugb | 9 to 15 MHz | tt | 14.21 | 0.787 | 14.08 | 0.919 | −0.132 |
| hold_ugb | 9 to 15 MHz | ss | 9.549 | 0.549 | 9.511 | 0.511 | −0.038 |
| hold_ugb | 9 to 15 MHz | ff | 16.29 | −1.285 **miss** | 16.3 | −1.296 **miss** | 0.011 |
| lockwin_window | at least 65 ps | tt | 98 | 33 | 122 | 57 | 24 |
| lockwin_window | at least 65 ps | ss | 122 | 57 | 150 | 85 | 28 |
| lockwin_window | at least 65 ps | ff | 78 | 13 | 104 | 39 | 26 |
| lockwin_legal | at most 0 | tt | 0 | 0 | 0 | 0 | 0 |
| lockwin_legal | at most 0 | ss | 0 | 0 | 0 | 0 | 0 |
| lockwin_legal | at most 0 | ff | 0 | 0 | 0 | 0 | 0 |
| driver_bench | at most 0 | tt | 0 | 0 | not run | | |

Rows that miss or give no figure at 2×: spe_pump at tt, spe_pump at ss, spe_pump at ff, held_band_drift at tt, held_band_drift at ff, hold_ugb at ff.

### The ring and its band bank

#### tt

Band frequencies (GHz) at the taps 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd, model bench:

| Band | 1× | 2× | Change at the middle tap |
|---|---|---|---|
| 0 | 7.858 8.546 9.426 10.316 11.056 | 7.723 8.398 9.262 10.134 10.860 | -1.74 % |
| 1 | 7.149 7.784 8.598 9.424 10.114 | 7.069 7.696 8.500 9.315 9.995 | -1.14 % |
| 2 | 6.518 7.101 7.851 8.614 9.252 | 6.453 7.028 7.770 8.524 9.155 | -1.03 % |
| 3 | 6.012 6.552 7.248 7.958 8.552 | 5.980 6.517 7.208 7.913 8.503 | -0.55 % |
| 4 | 5.529 6.026 6.669 7.324 7.874 | 5.482 5.974 6.610 7.258 7.803 | -0.88 % |
| 5 | 5.155 5.620 6.220 6.833 7.348 | 5.132 5.594 6.191 6.800 7.312 | -0.47 % |
| 6 | 4.811 5.245 5.806 6.378 6.859 | 4.792 5.223 5.782 6.351 6.829 | -0.41 % |
| 7 | 4.523 4.932 5.459 5.998 6.452 | 4.520 4.928 5.454 5.993 6.445 | -0.09 % |

| Reference | Figure | 1× | 2× |
|---|---|---|---|
| 200 MHz | band | 5 | 5 |
| 200 MHz | gain count | 291 | 290 |
| 200 MHz | pump code | 47 | 47 |
| 200 MHz | unity gain (MHz) | 12.64 | 12.57 |
| 200 MHz | phase margin (deg) | 60.89 | 60.94 |
| 225 MHz | band | 3 | 3 |
| 225 MHz | gain count | 300 | 298 |
| 225 MHz | pump code | 40 | 41 |
| 225 MHz | unity gain (MHz) | 12.33 | 12.57 |
| 225 MHz | phase margin (deg) | 61.54 | 61.39 |
| 250 MHz | band | 2 | 2 |
| 250 MHz | gain count | 290 | 287 |
| 250 MHz | pump code | 38 | 38 |
| 250 MHz | unity gain (MHz) | 12.64 | 12.52 |
| 250 MHz | phase margin (deg) | 61.67 | 61.74 |

| Figure | 1× | 2× |
|---|---|---|
| jitter from the ring (ps rms, model) | 1.033 | 1.03 |
| jitter from the ring bias (ps rms, model) | 0.997 | 0.991 |
| jitter, total (ps rms, model) | 1.7 | 1.691 |
| ring and its bias, share of the jitter variance (%, model) | 71.32 | 71.45 |
| ring power over the PLL's in lock (%; band 3 at the middle tap against 8 GHz) | 76.77 | 75.88 |
| ring power, band 3 at the middle tap (mW) | 2.098 | 2.101 |
| PLL power in lock at 8 GHz (mW) | 2.733 | 2.769 |
| divider bench's ring, lowest (GHz) | 4.523 | 4.519 |
| divider bench's ring, highest (GHz) | 11.05 | 10.85 |
| divider margin above the ring (%) | 40 | 40 |
| divider margin below the ring (%) | 60 | 60 |

#### ss

Band frequencies (GHz) at the taps 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd, model bench:

| Band | 1× | 2× | Change at the middle tap |
|---|---|---|---|
| 0 | 6.366 6.928 7.620 8.315 8.884 | 6.244 6.794 7.472 8.153 8.710 | -1.94 % |
| 1 | 5.815 6.334 6.975 7.621 8.152 | 5.741 6.253 6.885 7.522 8.045 | -1.29 % |
| 2 | 5.318 5.796 6.387 6.985 7.477 | 5.257 5.730 6.313 6.902 7.388 | -1.16 % |
| 3 | 4.919 5.364 5.914 6.470 6.929 | 4.889 5.330 5.875 6.428 6.883 | -0.66 % |
| 4 | 4.534 4.943 5.451 5.965 6.390 | 4.490 4.895 5.397 5.905 6.325 | -0.99 % |
| 5 | 4.236 4.619 5.095 5.577 5.976 | 4.214 4.595 5.067 5.547 5.942 | -0.55 % |
| 6 | 3.960 4.318 4.763 5.214 5.587 | 3.941 4.298 4.740 5.189 5.560 | -0.48 % |
| 7 | 3.730 4.067 4.486 4.912 5.264 | 3.726 4.063 4.481 4.906 5.257 | -0.11 % |

| Reference | Figure | 1× | 2× |
|---|---|---|---|
| 200 MHz | band | 2 | 2 |
| 200 MHz | gain count | 285 | 281 |
| 200 MHz | pump code | 48 | 49 |
| 200 MHz | unity gain (MHz) | 11.95 | 12.03 |
| 200 MHz | phase margin (deg) | 55.01 | 54.88 |
| 225 MHz | band | 1 | 0 |
| 225 MHz | gain count | 274 | 290 |
| 225 MHz | pump code | 44 | 42 |
| 225 MHz | unity gain (MHz) | 11.84 | 11.75 |
| 225 MHz | phase margin (deg) | 55.42 | 55.56 |
| 250 MHz | band | 0 | 0 |
| 250 MHz | gain count | 266 | 261 |
| 250 MHz | pump code | 41 | 42 |
| 250 MHz | unity gain (MHz) | 11.77 | 11.65 |
| 250 MHz | phase margin (deg) | 55.7 | 55.9 |

| Figure | 1× | 2× |
|---|---|---|
| jitter from the ring (ps rms, model) | 1.389 | 1.367 |
| jitter from the ring bias (ps rms, model) | 1.481 | 1.437 |
| jitter, total (ps rms, model) | 2.297 | 2.244 |
| ring and its bias, share of the jitter variance (%, model) | 78.14 | 78.12 |
| ring power over the PLL's in lock (%; band 3 at the middle tap against 8 GHz) | 72.99 | 71.48 |
| ring power, band 3 at the middle tap (mW) | 1.408 | 1.41 |
| PLL power in lock at 8 GHz (mW) | 1.929 | 1.973 |
| divider bench's ring, lowest (GHz) | 3.729 | 3.725 |
| divider bench's ring, highest (GHz) | 8.878 | 8.705 |
| divider margin above the ring (%) | 40 | 40 |
| divider margin below the ring (%) | 60 | 60 |

#### ff

Band frequencies (GHz) at the taps 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd, model bench:

| Band | 1× | 2× | Change at the middle tap |
|---|---|---|---|
| 0 | 10.565 11.450 12.574 13.696 14.594 | 10.406 11.277 12.382 13.485 14.369 | -1.53 % |
| 1 | 9.602 10.422 11.468 12.517 13.360 | 9.509 10.319 11.353 12.390 13.223 | -1.00 % |
| 2 | 8.744 9.499 10.465 11.437 12.221 | 8.668 9.415 10.370 11.332 12.107 | -0.91 % |
| 3 | 8.048 8.748 9.645 10.550 11.281 | 8.011 8.707 9.598 10.498 11.224 | -0.49 % |
| 4 | 7.393 8.037 8.865 9.701 10.377 | 7.337 7.976 8.796 9.624 10.293 | -0.78 % |
| 5 | 6.878 7.480 8.252 9.034 9.666 | 6.851 7.450 8.218 8.995 9.624 | -0.41 % |
| 6 | 6.409 6.969 7.690 8.419 9.009 | 6.385 6.944 7.661 8.387 8.974 | -0.38 % |
| 7 | 6.014 6.541 7.217 7.902 8.457 | 6.010 6.536 7.212 7.896 8.450 | -0.07 % |

| Reference | Figure | 1× | 2× |
|---|---|---|---|
| 200 MHz | band | 7 | 7 |
| 200 MHz | gain count | 327 | 327 |
| 200 MHz | pump code | 42 | 42 |
| 200 MHz | unity gain (MHz) | 12.37 | 12.38 |
| 200 MHz | phase margin (deg) | 55.87 | 55.88 |
| 225 MHz | band | 7 | 7 |
| 225 MHz | gain count | 290 | 290 |
| 225 MHz | pump code | 42 | 42 |
| 225 MHz | unity gain (MHz) | 14.15 | 14.13 |
| 225 MHz | phase margin (deg) | 57.64 | 57.64 |
| 250 MHz | band | 5 | 5 |
| 250 MHz | gain count | 298 | 297 |
| 250 MHz | pump code | 37 | 37 |
| 250 MHz | unity gain (MHz) | 13.94 | 13.91 |
| 250 MHz | phase margin (deg) | 58.21 | 58.2 |

| Figure | 1× | 2× |
|---|---|---|
| jitter from the ring (ps rms, model) | 0.75 | 0.75 |
| jitter from the ring bias (ps rms, model) | 0.9 | 0.897 |
| jitter, total (ps rms, model) | 1.38 | 1.378 |
| ring and its bias, share of the jitter variance (%, model) | 72.07 | 72 |
| ring power over the PLL's in lock (%; band 3 at the middle tap against 8 GHz) | 82.4 | 81.96 |
| ring power, band 3 at the middle tap (mW) | 3.605 | 3.609 |
| PLL power in lock at 8 GHz (mW) | 4.374 | 4.404 |
| divider bench's ring, lowest (GHz) | 6.012 | 6.008 |
| divider bench's ring, highest (GHz) | 14.56 | 14.34 |
| divider margin above the ring (%) | 40 | 40 |
| divider margin below the ring (%) | 60 | 60 |
<!-- end wireloads -->

## Crossings

`make crossings` runs each block's shortest bench once under each crossing of the specification's ranges (outside CI), and `tools/crossings.py` writes `doc/crossings.md`, which this section repeats.

The crossings ran on bea6254, whose benches and cells are those of the sign-off run, four side by side with two cores each and beside `make wireloads`; the oscillator bench, which passed its 30-minute time-out then in force, was run again on its own with 60 minutes. None of these misses is mended yet, and each stands in `signoff/pending`:

- With ss transistors and the fast passives, the ring runs fast: the slowest band reaches only 6.467 GHz at the bottom tap, so no band covers 6.4 GHz and the model bench finds no trim for 200 MHz (no lock time).
- At ff, 100 °C and 0.665 V the divider fails at 1.06 times the ring's highest frequency, a margin of 4 % against 10 %.
- At ss and 0 °C the buffer bench's deck stops at its operating point, so the buffer has no figure there.
- The ring's compensation rows miss wherever the passives or the temperature move against the transistors: supply_drift, held_band_drift and outer_gain (project rows of the vco bench).

The bandwidth, phase margin, jitter, PFD pulse, divider bottom margin and phase window hold under every crossing.

<!-- begin crossings: generated by tools/datasheet.py from doc/crossings.md; do not edit -->
Each block's shortest bench, run once under each crossing of the specification's ranges (`make crossings`, run folder `build/crossings`, with benches run again on their own in `build/crossings_vco`, read first). Blocks and benches: pfd by pfd, bias by model, cp by model, lf by model, vco by vco, div2 by div, clkbuf by buf, lockwin by lockwin.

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
| band_low | at most 6.4 GHz | 3.748 (2.652) | 5.956 (0.4438) | 6.467 (−0.06695, **miss**) | 2.92 (3.48) |
| band_high | at least 8 GHz | 9.013 (1.013) | 13.62 (5.616) | 13.21 (5.21) | 8.064 (0.06381) |
| band_overlap | at least 20 % | 70.17 (50.17) | 66.46 (46.46) | 58.61 (38.61) | 73.49 (53.49) |
| ugb | 9 to 15 MHz | 11.34 (2.34) | 14.65 (0.348) | 14.76 (0.236) | 11.11 (2.108) |
| phase_margin | at least 45 deg | 55.99 (10.99) | 56.59 (11.59) | 57.87 (12.87) | 55.66 (10.66) |
| jitter | at most 5 ps | 2.222 (2.778) | 1.503 (3.497) | 1.267 (3.733) | 2.234 (2.766) |
| lock_time | at most 6 us | 5.02 (0.98) | 5.13 (0.87) | none | 5.06 (0.94) |
| pfd_pulse | at least 15 ps | 35.88 (20.88) | 28.35 (13.35) | 39.56 (24.56) | 23.44 (8.442) |
| divider_top | at least 10 % | 40 (30) | 4 (−6, **miss**) | 40 (30) | 40 (30) |
| divider_bottom | at least 10 % | 60 (50) | 60 (50) | 60 (50) | 60 (50) |
| buffer_duty | at most 5 % | none | 2.945 (2.055) | 4.138 (0.8621) | 2.406 (2.594) |
| buffer_skew | at most 5 ps | none | 1.815 (3.185) | 2.16 (2.84) | 1.459 (3.541) |
| supply_drift | -1 to 1 % | −0.8898 (0.1102) | −1.336 (−0.3363, **miss**) | −5.053 (−4.053, **miss**) | 3.167 (−2.167, **miss**) |
| held_band_drift | at most 2 % | 1.267 (0.7329) | 1.916 (0.08395) | 9.124 (−7.124, **miss**) | 7.632 (−5.632, **miss**) |
| outer_gain | at least 0.8 | 0.7378 (−0.06219, **miss**) | 0.7599 (−0.04011, **miss**) | 0.6396 (−0.1604, **miss**) | 0.8438 (0.04382) |
| lockwin_window | at least 65 ps | 118 (53) | 96 (31) | 122 (57) | 78 (13) |
| lockwin_legal | at most 0 | 0 (0) | 0 (0) | 0 (0) | 0 (0) |

Rows that miss or give no figure: band_low under ss_fast_passives, lock_time under ss_fast_passives, divider_top under ff_hot_low, buffer_duty under ss_cold, buffer_skew under ss_cold, supply_drift under ff_hot_low, supply_drift under ss_fast_passives, supply_drift under ff_slow_passives, held_band_drift under ss_fast_passives, held_band_drift under ff_slow_passives, outer_gain under ss_cold, outer_gain under ff_hot_low, outer_gain under ss_fast_passives.
<!-- end crossings -->

## Open items

`signoff/pending` lists every row, cell and fault not yet met or built, with its reason and best figure, and CI prints it. In the sign-off run: spe_pump misses at ss (+58.5 ps) and has no figure at ff, where the pump bench stops; held_band_drift misses at tt and ff (2.11 and 2.25 % against 2 %); hold_ugb misses at ff (up to 16.29 MHz against 15); the logic's flow rows, the repaired pump and the layout fault are not built yet. The misses of the crossings and of the doubled wire load above stand there too.
