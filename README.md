# Ferry-TXclock

Ferry-TXclock is the transmit clock PLL of a multi-lane serializer. It multiplies a 200 to 250 MHz reference by 32 to give 6.4 to 8.0 GHz, with true and complement outputs into the serializer's 20 fF load. It is a type-II third-order charge-pump PLL on the ASAP7 predictive FinFET kit, at 0.7 V ±5 % and 0 to 100 °C. The ring's gain spreads several times over corners, so the loop is held in place by calibration: a band search picks one of eight ring bands, and a gain measurement of that band sets an 8-bit pump code that holds Icp·Kvco constant. The pump's unit current is set by a voltage across a resistor of the same kind as R1, so Icp·R1 does not move with the resistor spread.

This is a pre-layout design. Every figure below comes from schematic simulation in ngspice, unless it says otherwise.

## Block diagram

```
 ref ──► pfd ──up/dn──► cp ──► lf (R1 C1 C2, presets) ──vctrl──► vco (ring, 3-bit bank) ──► clkbuf ──► clk_p, clk_n
          ▲              ▲ code[7:0]      ▲ preset                    │ band[2:0]
          │            bias ──────────────┘ taps                      ▼
          └──── fb ◄─────── div32 (5 × div2, TSPC) ◄──────────────── ring
                              │ div4, div16
                              ▼
                    calibration and lock logic (not built yet)
```

## Results

The table gives every row of the specification and the project's own rows, with the figure at each corner. Every figure comes from a schematic simulation with the wire load. The lock, lock200, model, cp and div figures come from one clean-clone run of `.ci/run` (the sign-off run) on the commit before the one that set the `schematic` key and dropped the 1 ps retry of the settling runs; neither change touches a figure at tt or ss. In that run the vco, pfd and buf rows gave no figure ("no schematic"), and those figures come from a sign-off run of the same configuration with only those three benches, on the same circuits. A row marked pending stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| band_low | at most 6.4 GHz | 4.48 | 3.54 | 5.96 | vco bench | met |
| band_high | at least 8.0 GHz | 11.18 | 8.58 | 14.36 | vco bench | met |
| band_overlap | at least 20 % | 44.4 | 45.5 | 27.2 | vco bench | met |
| supply_drift (project row) | within ±1 % | +0.45 | +0.53 | −0.33 | vco bench | met |
| ugb | 9 to 15 MHz | 12.86 to 13.04 | 10.90 to 11.35 | 13.23 to 14.32 | model bench, 200, 225 and 250 MHz | met |
| phase_margin | at least 45° | 60.6 to 61.5 | 56.2 to 56.9 | 56.8 to 57.8 | model bench | met |
| jitter | at most 5 ps | none | none | none | model, not built | pending |
| lock_time | at most 6 µs | none | none | none | model, not built | pending |
| lock_typical | locked | 1 | | | lock bench (split) | met |
| lock_every_corner | locked | 1 | 0 | none | lock bench (split) | pending (ss, ff) |
| power | at most 20 mW | 1.57 | | | lock bench, check run | met |
| spur | at most −32 dBc | −44.1 | −40.4 | none | lock bench, check run | pending (ff) |
| spe_lock | within ±50 ps | −4.3 | −13.5 | none | lock bench, settling run | pending (ff) |
| spe_pump | within ±50 ps | +42.8 | +58.5 | none | cp bench | pending (ss, ff) |
| model_agreement | at most 20 % | none | none | none | model, not built | pending |
| pfd_pulse | at least 15 ps | 29.4 | 39.6 | 23.4 | pfd bench | met |
| divider_top | at least 10 % | 40 | 20 | 40 | div bench | met |
| divider_bottom | at least 10 % | 60 | 60 | 60 | div bench | met |
| buffer_duty | at most 5 % | 3.09 | 4.04 | 2.48 | buf bench | met |
| buffer_skew | at most 5 ps | 1.78 | 2.16 | 1.46 | buf bench | met |
| lock_200mhz (project row) | locked | 1 | 1 | none | lock200 bench (split) | pending (ff) |
| spur_200mhz (project row) | at most −32 dBc | −36.7 | −38.1 | none | lock200 bench, check run | pending (ff) |
| spe_200mhz (project row) | within ±50 ps | −5.6 | −14.1 | none | lock200 bench, settling run | pending (ff) |
| logic_bench, logic_reset | 0 | none | | | logic, not built | pending |
| logic_setup_slack, logic_hold_slack, logic_violations | 0 or more, 0 | none | | | flow, not built | pending |
| jitter_stretch, power_stretch | 4 ps, 14 mW | none, 1.57 | | | stretch rows | printed only |

At ss the loop settled (−13.5 ps) and the check run counted ten fb edges for ten reference edges, but vctrl did not rise across the first pulse pair (−0.004 mV), so the lock bench reports 0 there. The 200 MHz run at ss passed the same test by only 0.001 mV. `doc/failures.md` gives the likely cause, which lies in the bench's reading point. At ff both lock benches stop in their behavioural settling runs with "timestep too small" at the 2.5 ps step. `doc/tuning_tt.png` shows the eight bands at the four outer and inner taps at tt, from the vco bench, and `doc/lock_tt.png` the phase error of the typical settling run after the 300 ps step. Both were drawn by the functions of `tools/plots.py` from the logs of the two runs named above. The div bench's margins are lower bounds, because its frequency lists stop at 1.40 and 0.40 of the ring's range.

## Getting started

You need a machine with ngspice 45, xschem, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command on the path. `make setup` installs the rest (make and git from Debian, NumPy, SciPy and pytest from PyPI). Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make setup lock` | Builds the netlists and runs the typical lock run alone (`signoff sim signoff/ferry.toml lock --corner tt`, about 45 minutes) |
| `make setup check` | Builds the netlists, runs the pytest tests, then `signoff run signoff/ferry.toml` whole at every corner, and prints `signoff/pending` |

CI runs `.ci/run`, which calls `make setup` and `make check`.

## Sign-off

`signoff` is a tool that this project needs. It is installed on the machine and is not part of the repository. It runs every bench at the typical, slow and fast corners and holds each figure to the limits in `signoff/ferry.limits.toml`, which is a copy of the locked specification limits and must never be edited. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every miss is listed in `signoff/pending` with its reason. While you design, run one bench at one corner with `signoff sim signoff/ferry.toml BENCH --corner tt`.

| Corner | Models | Supply | Temperature | rfac | cfac | Wire load |
|---|---|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | 1.00 | 1.00 | 0.15 fF |
| ss | SS | 0.665 V | 100 °C | 1.37 | 1.34 | 0.15 fF |
| ff | FF | 0.735 V | 0 °C | 0.63 | 0.66 | 0.15 fF |

## Blocks

Each analog block is one xschem leaf cell under `cells/`, with the reason for each size beside the device. `make` netlists them into `build/netlist/` and adds the wire load (`cwire`) from every local net to `vss` with `tools/wireload.py`. The divider chain and the top level are hand-written SPICE under `spice/`.

| Cell | Function | Ports |
|---|---|---|
| `pfd` | Dynamic tri-state PFD with a delayed reset, held in reset while `en` is low | `ref fb en up upb dn dnb vdd vss` |
| `bias` | Resistor ladder giving the pump reference and the five preset taps (0.23, 0.36, 0.50, 0.64 and 0.77 of vdd), and the unit current across a resistor of R1's kind | `en vref vbot vlo vmid vhi vtop ibias vdd vss` |
| `cp` | 8-bit binary-weighted switched-source pump, unit 0.9 µA, with a replica-bias amplifier | `up upb dn dnb code0 … code7 ibias vctrl vdd vss` |
| `lf` | R1 = 10 kΩ, C1 = 7.3 pF, C2 = 0.41 pF, with transmission-gate presets to the five taps | `vctrl vbot vlo vmid vhi vtop sel0 … sel4 vss vdd` |
| `vco` | Three-stage current-starved ring with a supply-compensated bias and a 3-bit bank of switched MOS capacitors on each stage | `vctrl band0 band1 band2 en out out_div vdd vss` |
| `div2` | TSPC divide-by-2 with true and complement outputs | `clk q qb vdd vss` |
| `clkbuf` | Inverter chain with true and complement outputs and a cross-coupled stage | `in clk_p clk_n vdd vss` |
| `div32` | Five `div2` stages, with taps at 4 and 16 for calibration (SPICE) | `clk fb div4 div16 vdd vss` |
| `ferry_pll` | The top level (SPICE) | `ref clk_p clk_n fb div4 div16 en pfd_en band0 … band2 code0 … code7 sel0 … sel4 vdd vss` |

A band bit that is high switches its capacitance in, so the band code 4·band2 + 2·band1 + band0 runs from the fastest band (0) to the slowest (7). Resistors and capacitors are ideal elements scaled by the corner's `rfac` and `cfac`. The behavioural oscillator and divider in `benches/models/` are bench models only, and never stand in the product.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| `vco` | Deck: all eight bands at the outer taps, loaded with their next stages | `f_low_ghz`, `f_high_ghz`, `overlap_pct` |
| `pfd` | Deck: zero phase error at 250 MHz with ±15 mV offsets, and `en` held low | `pulse_ps`, `en_low_pulses` |
| `buf` | Deck: 8.0 GHz into 20 fF on each output with ±15 mV offsets | `duty_error_pct`, `skew_ps` |
| `div` | Command: the ring's range at the corner, then `div32` driven above and below it | `top_margin_pct`, `bottom_margin_pct` |
| `cp` | Command: the pump's net charge a cycle at equal phases, with offsets and mismatch seeds | `spe_ps` |
| `model` | Command: each band's curve from transistor runs of the ring, the pump code as the trim sets it, then the sampled-data loop at 200, 225 and 250 MHz | `ugb_mhz`, `pm_deg` |
| `lock` | Command: calibration presets from block runs, then the closed loop after a 300 ps reference step, at 250 MHz | `locked`, `power_mw`, `spur_dbc`, `spe_ps` |
| `lock200` | Command: the lock bench with a 200 MHz reference, at 6.4 GHz | `locked`, `power_mw`, `spur_dbc`, `spe_ps` |

Benches drive clocks through two inverters of kit devices from a source with 10 ps edges, load each block with its next stage, and apply ±15 mV of `delvtrand` to matched pairs in the direction that hurts.

### Loop model

The `model` bench measures every band at the middle tap and each needed band at the five taps on transistors, at its corner. For each reference (200, 225 and 250 MHz) it picks the band nearest 32 times the reference, sets the pump code from the gain between the two inner taps as the trim will, and finds the locked vctrl and the local gain there on the band's cubic fit. The pump current is the code times 0.9 µA over `rfac`, and R1, C1 and C2 carry the corner's spread. `ferry/loop.py` then takes the open-loop gain of the sampling PFD as the sum of the continuous gain's aliases at multiples of the reference, and gives the unity-gain bandwidth and phase margin from it. Sampling costs about 2° of margin at 12 MHz against the continuous loop. The noise model, the time-stepped model and the step response for `model_agreement` are not built yet.

### Lock run

The lock bench first runs short block simulations at its corner, as calibration would: all eight bands at the middle tap to pick the band nearest 32 times the reference, then that band at the five taps for its gain, which sets the pump code (`ferry/loop.py` puts the unity-gain bandwidth at 12 MHz with the nominal filter), and the vctrl that gives the target frequency.

A whole run of the transistor loop over 300 ns of settling and 64 ns of measurement takes more than 30 minutes at a corner (about 15 CPU seconds a nanosecond at tt with the 1 ps step that the kit's models need here), so the run is split in two, as the specification allows:

1. The settling run. The bias, PFD, pump and filter are transistors, and the oscillator and divider are the behavioural models of `benches/models/`, fitted to the band's curve at the corner. The loop starts from the presets with the reference 300 ps ahead of fb, settles for 300 ns and is measured over the last 64 ns. It gives `spe_ps` and `settling_ns`.
2. The check run. The whole of `ferry_pll` is transistors. It starts from the vctrl and C1 voltages that the settling run ended with, and from the settled voltages of the pump's three slow bias lines. The power-up ramp of the supply kicks vctrl up by about 0.1 V, and the transistor ring runs slightly off the behavioural fit, so an open-loop run first measures the kick and the ring's frequency, and both start voltages are moved to cancel them. A second open-loop run from the moved voltages places the reference 20 ps further ahead of fb than the settled static phase error, and the check run then releases the PFD at 12 ns and runs ten reference cycles. It gives `power_mw`, `spur_dbc` and `clock_duty_pct` over its last eight cycles.

The `lock200` bench runs the same lock bench with a 200 MHz reference, where the target is 6.4 GHz and the ten check cycles last 50 ns.

`locked` is 1 only when both runs pass. The settling run must lock: over the measured 64 ns, every reference edge pairs with exactly one fb edge, the phase error stays inside a 5 ps band, and the mean fb period equals the reference period within 0.1 %. The check run must then show the right count (ten fb edges for ten reference edges, each within half a period) and a correction of the right sign (vctrl steps up across the first UP and DN pulse pair, which the extra 20 ps of reference lead makes a net UP).

In the sign-off run at tt, with the other benches sharing the machine, the calibration runs took 6 minutes of wall time, the two behavioural runs 30 minutes (the settling run 1129 CPU seconds), the two open-loop transistor runs 11 minutes and the check run 14 minutes (856 CPU seconds), 61 minutes in all. The two lock benches run at all three corners side by side, and a whole sign-off run takes about 80 to 90 minutes on 8 cores.

## Repository

| Folder | Content |
|---|---|
| `cells/` | xschem leaf cells, the project's device symbols and `xschemrc` |
| `spice/` | Hand-written SPICE above the leaves |
| `benches/` | ngspice decks and command benches, and the behavioural bench models |
| `ferry/` | Measurement and loop code used by the benches |
| `tests/` | pytest tests of that code |
| `tools/` | Build helpers |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table and the design failures |
