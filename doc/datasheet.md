# Ferry-TXclock datasheet

Transmit clock PLL for the serializer of a multi-lane serial-link transmitter: 6.4 to 8.0 GHz from a 200 to 250 MHz reference, divide ratio 32, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 100 °C.

This is a pre-layout design. Nothing analog is drawn yet, so every figure comes from schematic simulation in ngspice with an estimated wire load of 0.15 fF on each local net, or from the loop model fed by schematic runs where it says model. The sign-off verdict is SIGNOFF OPEN: the rows and parts still open are listed under Open items, each with its best figure.

## What the IP is

A type-II third-order charge-pump PLL. A dynamic tri-state PFD drives an 8-bit binary-weighted pump into a passive R1/C1/C2 filter. The filter's vctrl tunes a three-stage current-starved ring with a 3-bit band bank. Five TSPC divide-by-2 stages divide by 32, and an inverter-chain buffer drives true and complement outputs into the serializer's 20 fF load on each.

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
| 0x05, 0x06 | KCAL | trim constant, low and high byte, reset 13654 (200 MHz) |
| 0x07, 0x08 | GAIN | last gain count Δ, low byte and high nibble |
| 0x09 | REFTIMEOUT | bus cycles without a reference beat before error 4, reset 64 |
| 0x0F | ID | 0xF3 |

KCAL holds Icp·Kvco at its target for one reference frequency: 13654 at 200 MHz, 12137 at 225 MHz and 10923 at 250 MHz (`model/trim.py`, `kcal_for`). Write KCAL, BAND and PUMP with CTRL.run clear, because they cross into the reference domain bit by bit.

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

## Results

Every row of the specification and the project's own rows, at each corner, with the least margin over the corners in the row's unit (negative outside the limit). A figure marked model comes from the loop model fed by schematic block runs at the same corner; every other figure comes from a transistor run of the schematic with the wire load. A range is the least and greatest of the figures that the bench prints at that corner, such as the three references of the model bench. The README shows the same table.

<!-- begin results: generated by tools/datasheet.py; do not edit -->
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

<!-- begin wireloads: generated by tools/datasheet.py from doc/wireloads.md; do not edit -->
<!-- end wireloads -->

## Crossings

`make crossings` runs each block's shortest bench once under each crossing of the specification's ranges (outside CI), and `tools/crossings.py` writes `doc/crossings.md`, which this section repeats.

<!-- begin crossings: generated by tools/datasheet.py from doc/crossings.md; do not edit -->
<!-- end crossings -->

## Open items

`signoff/pending` lists every row, cell and fault not yet met or built, with its reason and best figure, and CI prints it.
