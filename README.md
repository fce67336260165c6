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
                    ferry_ctrl (rtl/): sequencer, band search, gain trim, lock detector with lockwin, APB registers
```

## Results

The table gives every row of the specification and the project's own rows, with the figure at each corner. Each figure comes from the schematic with the wire load, or from the model fed by schematic block runs where it says model. All of them come from one clean-clone run of `.ci/run` on commit f2d3706 (the sign-off run), and an earlier clean-clone run on cef2505 gave the same values, read from `build/signoff/ferry/spec/values.csv` and the benches' logs. A row marked pending stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| band_low | at most 6.4 GHz | 4.52 | 3.73 | 6.01 | vco bench | met |
| band_high | at least 8.0 GHz | 11.05 | 8.88 | 14.58 | vco bench | met |
| band_overlap | at least 20 % | 70.6 | 71.0 | 69.4 | vco bench | met |
| ugb | 9 to 15 MHz | 12.33 to 12.64 | 11.81 to 11.95 | 12.37 to 14.15 | model bench, 200, 225 and 250 MHz (model) | met |
| phase_margin | at least 45° | 60.9 to 61.7 | 55.0 to 55.6 | 55.9 to 58.2 | model bench (model) | met |
| jitter | at most 5 ps | 1.70 | 2.30 | 1.38 | model bench (model estimate) | met |
| lock_time | at most 6 µs | 5.09 | 5.02 | 5.16 | model bench, time-stepped model with the RTL (model) | met |
| lock_typical | locked | 1 | | | lock bench | met |
| lock_every_corner | locked | 1 | 1 | 1 | lock bench | met |
| power | at most 20 mW | 2.73 | | | lock bench, check run | met |
| spur | at most −32 dBc | −58.8 | −51.5 | −86.5 | lock bench, settling run | met |
| spe_lock | within ±50 ps | −5.8 | −14.8 | −2.7 | lock bench, settling run | met |
| spe_pump | within ±50 ps | +42.8 | +58.5 | none | cp bench | pending (ss, ff) |
| model_agreement | at most 20 % | 5.6 | 5.1 | 6.4 | lock bench, both runs against the step model | met |
| pfd_pulse | at least 15 ps | 29.4 | 39.6 | 23.4 | pfd bench | met |
| divider_top | at least 10 % | 40 | 40 | 40 | div bench | met |
| divider_bottom | at least 10 % | 60 | 60 | 60 | div bench | met |
| buffer_duty | at most 5 % | 2.87 | 4.17 | 2.24 | buf bench, driven from the ring | met |
| buffer_skew | at most 5 ps | 1.78 | 2.16 | 1.46 | buf bench | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic bench | met |
| logic_setup_slack, logic_hold_slack, logic_violations | 0 or more, 0 | none | | | flow, not built | pending |
| supply_drift (project row) | within ±1 % | +0.85 | −0.89 | +0.69 | vco bench, worse of 0 and 100 °C | met |
| held_band_drift (project row) | at most 2 % | 2.11 | 1.27 | 2.25 | vco bench | pending (tt, ff) |
| outer_gain (project row) | at least 0.8 | 0.82 | 0.86 | 0.83 | vco bench | met |
| lock_200mhz (project row) | locked | 1 | 1 | 1 | lock bench, 200 MHz runs | met |
| spur_200mhz (project row) | at most −32 dBc | −57.6 | −48.2 | −70.9 | lock bench, 200 MHz settling run | met |
| spe_200mhz (project row) | within ±50 ps | −6.3 | −17.4 | −2.9 | lock bench, 200 MHz settling run | met |
| window_quiet, window_quiet_200mhz (project rows) | 0 | 0, 0 | 0, 0 | 0, 0 | lock bench, check runs | met |
| hold_margin (project row) | at least 0 mV | 115.5 | 100.1 | 83.3 | hold bench | met |
| hold_ugb (project row) | 9 to 15 MHz | 10.55 to 14.21 | 9.55 to 12.86 | 11.12 to 16.29 | hold bench (model on schematic curves) | pending (ff) |
| lockwin_window (project row) | at least 65 ps | 98 | 122 | 78 | lockwin bench | met |
| lockwin_legal (project row) | 0 | 0 | 0 | 0 | lockwin bench | met |
| jitter_stretch, power_stretch | 4 ps, 14 mW | 1.70, 2.73 | | | stretch rows | printed only |

The jitter is an estimate: ngspice's devices are silent in transient, so the model integrates the noise of each source through the loop's transfer to that source, with the ring's own noise from its impulse sensitivity (30 charge kicks in one transient) and `.noise` at 16 points of its cycle. The ring's bias noise referred to vctrl is 18.2 nV/√Hz at tt, 25.2 at ss and 23.9 at ff at 1 MHz (`bias_noise_nv`, model bench, against a 28 nV/√Hz budget). `doc/phase_noise_ss.png` shows the phase noise by source at ss (model), `doc/tuning_tt.png` the eight bands at the five taps at tt (schematic, vco bench), and `doc/lock_tt.png` the phase error of the typical 250 MHz settling run after the 300 ps step with the fitted model (schematic and model). All three come from the sign-off run and are drawn by `tools/plots.py`.

## Getting started

You need a machine with ngspice 45, xschem, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command on the path. `make setup` installs the rest (make and git from Debian, NumPy, SciPy, pytest and cocotb from PyPI).

| Command | What it does |
|---|---|
| `make setup lock` | Builds the netlists and runs the typical lock run alone (`signoff sim signoff/ferry.toml lock --corner tt`, about 25 minutes) |
| `make setup logic` | Runs the logic bench alone (cocotb and Icarus, under a minute) |
| `make setup check` | Builds the netlists, runs the pytest tests, then `signoff run signoff/ferry.toml` whole at every corner, and prints `signoff/pending` |

CI runs `.ci/run`, which calls `make setup`, `make netlists` and `make check`.

## Sign-off

`signoff` is a tool that this project needs. It is installed on the machine and is not part of the repository. It runs every bench at the typical, slow and fast corners and holds each figure to the limits in `signoff/ferry.limits.toml`, which is a copy of the locked specification limits and must never be edited. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every miss is listed in `signoff/pending` with its reason. While you design, run one bench at one corner with `signoff sim signoff/ferry.toml BENCH --corner tt`.

| Corner | Models | Supply | Temperature | rfac | cfac | Wire load |
|---|---|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | 1.00 | 1.00 | 0.15 fF |
| ss | SS | 0.665 V | 100 °C | 1.37 | 1.34 | 0.15 fF |
| ff | FF | 0.735 V | 0 °C | 0.63 | 0.66 | 0.15 fF |

## Blocks

Each analog block is one xschem leaf cell under `cells/`, with the reason for each size beside the device. `make` netlists them into `build/netlist/` and adds the wire load (`cwire`) from every local net to `vss` with `tools/wireload.py`. The divider chain and the top level are hand-written SPICE under `spice/`. The logic is SystemVerilog under `rtl/`, described in `rtl/README.md`.

| Cell | Function | Ports |
|---|---|---|
| `pfd` | Dynamic tri-state PFD with a delayed reset, held in reset while `en` is low | `ref fb en up upb dn dnb vdd vss` |
| `bias` | Resistor ladder giving the pump reference and the five preset taps (0.23, 0.36, 0.50, 0.64 and 0.77 of vdd), and the unit current across a resistor of R1's kind | `en vref vbot vlo vmid vhi vtop ibias vdd vss` |
| `cp` | 8-bit binary-weighted switched-source pump, unit 0.9 µA, with a replica-bias amplifier | `up upb dn dnb code0 … code7 ibias vctrl vdd vss` |
| `lf` | R1 = 10 kΩ, C1 = 7.3 pF, C2 = 0.41 pF, with transmission-gate presets to the five taps | `vctrl vbot vlo vmid vhi vtop sel0 … sel4 vss vdd` |
| `vco` | Three-stage current-starved ring with a fixed MOS load and a 3-bit bank of switched MOS capacitors on each stage. A fixed starving current from a weak-inversion reference, with a share of the supply through a resistor, cancels the ring's drift with temperature and supply, and a degenerated V-to-I from vctrl adds the tuning current. Both starving lines (`vbp`, `vbn`) come from one chain of mirrors. The fixed current's gate (`vfix`) is RC-filtered against bias noise, and `settle` shorts the filter resistor through a transmission gate while it is high. The output blends the first and last ring nodes so that their duty errors cancel | `vctrl band0 band1 band2 en settle out out_div vdd vss` |
| `div2` | TSPC divide-by-2 with true and complement outputs | `clk q qb vdd vss` |
| `clkbuf` | Inverter chain with true and complement outputs and a cross-coupled stage | `in clk_p clk_n vdd vss` |
| `lockwin` | Phase window: compares the widths of UP and DN through a chain of double-length inverters and sets `pe` when they differ by more than the window, cleared by `clr`. It is benched alone and is not yet in the top level | `up dn clr pe vdd vss` |
| `div32` | Five `div2` stages, with taps at 4 and 16 for calibration (SPICE) | `clk fb div4 div16 vdd vss` |
| `ferry_pll` | The top level (SPICE) | `ref clk_p clk_n fb div4 div16 en pfd_en settle band0 … band2 code0 … code7 sel0 … sel4 vdd vss` |
| `ferry_ctrl` | Calibration and lock logic with an APB register block (SystemVerilog) | see `rtl/README.md` |

A band bit that is high switches its capacitance in, so the band code 4·band2 + 2·band1 + band0 runs from the fastest band (0) to the slowest (7). Resistors and capacitors are ideal elements scaled by the corner's `rfac` and `cfac`. The behavioural oscillator and divider in `benches/models/` are bench models only, and never stand in the product.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| `vco` | Deck: all eight bands at the five taps, loaded with their next stages, and band 3 at the middle tap at 0 and 100 °C and 0.95, 1 and 1.05 of vdd | `f_low_ghz`, `f_high_ghz`, `overlap_pct`, `supply_shift_pct`, `drift_pct`, `outer_gain_ratio` |
| `pfd` | Deck: zero phase error at 250 MHz with ±15 mV offsets, and `en` held low | `pulse_ps`, `en_low_pulses` |
| `buf` | Deck: `clkbuf` driven from the ring at the band and tap nearest 8.0 GHz, into 20 fF on each output, with ±15 mV offsets on the ring's starving devices and the buffer's pairs | `duty_error_pct`, `skew_ps` |
| `lockwin` | Deck: UP and DN width differences either way, searched in 10 and 2 ps steps | `window_ps`, `pe_at_50ps` |
| `div` | Command: the ring's range at the corner, then `div32` driven above and below it | `top_margin_pct`, `bottom_margin_pct` |
| `cp` | Command: the pump's net charge a cycle at equal phases, with offsets and mismatch seeds | `spe_ps` |
| `model` | Command: every band at the five taps on transistors, the pump current at the locked point, the noise runs, then the sampled loop, the jitter estimate and the time-stepped lock | `ugb_mhz`, `pm_deg`, `jitter_ps`, `lock_time_us`, `bias_noise_nv` |
| `hold` | Command: every band at the middle tap, then the kept bands at the five taps, at 0 and 100 °C and 0.665 and 0.735 V in one stepped transient for each end; each band kept at one end and held at the other three | `hold_margin_mv`, `hold_ugb_mhz` |
| `lock` | Command: calibration presets from block runs, then the settling run and the check run of each reference (250 and 200 MHz) side by side | `locked`, `power_mw`, `spur_dbc`, `spe_ps`, `model_error_pct`, `window_flag`, and the same with `_200mhz` for the 200 MHz reference |
| `logic` | Command, no corners: `ferry_ctrl` under cocotb and Icarus, closed around the time-stepped model, and a reset test | `failures`, `unknown_outputs` |

Benches drive clocks through two inverters of kit devices from a source with 10 ps edges, load each block with its next stage, and apply ±15 mV of `delvtrand` to matched pairs in the direction that hurts.

The sign-off run took 55 minutes on 8 cores (13:44 to 14:39), of which the spec check of `signoff run` took 54 (3227 s) and the fault 62 s. Signoff runs eight bench runs at a time, the lock bench runs up to four ngspice processes and the other command benches up to two, so the minutes below, from each run's start to its end, were measured on a full machine.

| Bench | tt | ss | ff |
|---|---|---|---|
| `lock` | 29.1 | 26.8 | 46.3 |
| `model` | 8.4 | 7.6 | 18.1 |
| `vco` | 11.3 | 10.3 | 12.4 |
| `cp` | 21.8 | 21.7 | 15.1 |
| `div` | 11.8 | 11.0 | 10.5 |
| `hold` | 8.8 | 7.6 | 7.6 |
| `buf` | 7.9 | 7.0 | 6.5 |
| `pfd` | 3.5 | 4.1 | 4.5 |
| `lockwin` | 1.7 | 2.2 | 1.4 |
| `logic` | 1.1 | | |

The `lock` run at ff started after 8 minutes, when the first runs had freed a slot, and it set the end of the run. At ff the open-loop runs stop ngspice at a 2 ps step and run again at 1 ps, and the check runs then start at 1 ps. In the earlier run on cef2505, whose check runs still started at 2 ps, they stopped part of the way through and ran again, and the sign-off run took 59 minutes.

### Loop model

The `model` bench measures all eight bands at the five taps on transistors at its corner, in two stepped transients (`ferry/stepped.py`). A stepped run holds each (band, vctrl) point for a 1.6 ns window and reads it after 0.4 ns. The points run grouped by vctrl, because the ring's bias lines follow a vctrl step with a time constant near 0.55 ns at ss, and the first point after each vctrl step runs twice, with only its second window read. For each reference (200, 225 and 250 MHz) it keeps the band nearest 32 times the reference and sets the pump code from the div4 gain count between the 0.36 and 0.64 taps with the logic's integer trim (`model/trim.py`). It then measures the pump's up and down currents at that code and the locked vctrl on the `bias` and `cp` cells, and reads R1, C1 and C2 from the filter's netlist with the corner's spread. `ferry/loop.py` gives the unity-gain bandwidth and phase margin of the sampled loop, the sum of the continuous gain's aliases at multiples of the reference.

At 8.0 GHz the bench estimates the jitter from 10 kHz to 100 MHz (`model/noise.py`). The sources are the reference (−130 dBc/Hz at 10 kHz falling 10 dB a decade to a −150 dBc/Hz floor, where the specification gives only the two figures), the pump's `.noise` scaled by its 40 ps reset pulse, R1's thermal noise, the ring's bias noise referred to vctrl, and the ring's own noise (`model/ring.py`). The divider's and the PFD's own noise are not modelled. The bench writes the corner's band curve file and runs the time-stepped model on it (`python3 -m model.timestep`), which runs `ferry_ctrl` under cocotb and Icarus from reset release to lock with a 200 MHz reference and gives `lock_time_us`.

### Held band

The loop must hold lock over the whole operating range without a new band search, because a search stops the transmit clock. The `hold` bench takes, for each target from 6.4 to 8.0 GHz in 50 MHz steps, the band that the search keeps at each of the four ends of 0 to 100 °C and ±5 % supply, holds it while the die moves to each other end, and prints the least distance of the vctrl that holds the target from the pump window (0.15 V to vdd − 0.15 V). A target beyond the held band's taps counts as negative. It also gives the bandwidth at each held point with the pump code trimmed at the end where the band was kept (`ferry/hold.py`).

### Lock run

The lock bench runs a 250 MHz and a 200 MHz reference (targets 8.0 and 6.4 GHz) in one command, so that both start at once. It first runs short block simulations at its corner, as calibration would: all eight bands at the middle tap, once for both references, to pick the band nearest 32 times each reference, then that band at the other four taps. The middle-tap run is shared by the band choice and the band's curve. The pump code comes from the logic's integer trim (`model/trim.py`) on the div4 counts at the 0.36 and 0.64 taps, and the locked vctrl and the local gain there come from the band's cubic fit. The step model of `model/step.py` (the sampled loop with the corner's pump current, filter and local gain) then gives the settling time, and two runs go side by side:

1. The settling run. The bias, PFD, pump and filter are transistors, and the oscillator and divider are the behavioural models of `benches/models/`, fitted to the band's local gain. The deck starts from its DC operating point at full supply, with the filter at the locked vctrl and the ring model's phase at zero, so the fb edges fall at known times and no alignment run is needed. The PFD is released on the reference's falling edge half a period before the first reference edge, which leads fb by 300 ps. The run lasts as long as the model needs to hold its error within 2.5 ps over a 64 ns window, and is measured over that window. It gives `spe_ps`, `settling_ns` and `spur_dbc`. The spur is read from the ring model's phase node (`v(phase)`), because fb samples the phase once a reference period and folds a reference ripple to DC.
2. The check run. The whole of `ferry_pll`, `lockwin` included, is transistors, at full supply from the start. The pump side starts from its operating point at the locked vctrl, and each divider stage from one static state. The ring starts from its settled bias with `en` and `settle` high, and one ring node is held low for the operating point only, so that it starts at once. The open-loop run uses a 2 ps maximum step (1 ps if ngspice stops, as it does at ff), and the check run starts at the step the open-loop run finished. The 2 ps step at tt moved the open-loop frequency by 0.08 % and the check's gain ratio from 1.22 to 1.24 against 1 ps (`signoff sim` runs of the lock bench at tt on the released cells). One open-loop run measures the ring's frequency, vctrl and C1 are moved by that error over the local gain, and the reference is placed 40 ps ahead of the predicted fb edge. The check run then releases the PFD on a falling reference edge and runs ten reference cycles. It gives `power_mw` and `clock_duty_pct` over its last eight cycles, and `window_flag`, which is 1 if `lockwin` sets `pe` at any time after the release (its clear is held until the release and low after it, so that any set is kept, where the sequencer clears it every cycle).

`locked` is 1 only when both runs pass. The settling run must lock: over the measured window, every reference edge pairs with exactly one fb edge, the phase error stays inside a 5 ps band, and the mean fb period equals the reference period within 0.1 %. The check run must show the right count (ten fb edges for ten reference edges, each within half a period, and 32 clock edges in every fb period) and a correction of the right size: each cycle's change of the fb edge is fitted against the earlier phase errors, weighted by the filter's sharing of each pump pulse between C2 and C1, and the fitted gain a cycle must lie within 0.5 to 2 times the model's Icp·R1·Kvco/(N·fref). An open loop gives a gain near zero, a reversed ring gain a negative one, and a divide-by-31 or 33 fails the count.

`model_error_pct` compares the step model with both runs. The model is fitted to each run's measured phase errors with the initial phase step and frequency error as free parameters and the settling run's static error, and the figure is the larger of the two largest differences, in % of each run's initial step. The settling run's ring carries the model's own gain, so only the check run can show an error in the ring's gain. The pump current is measured on the `bias` and `cp` cells at the code and the locked vctrl (`ferry/pumpcurrent.py`), and R1, C1 and C2 are read from the filter's netlist with the corner's spread.

The four runs of the two references go side by side, so the bench runs up to four ngspice processes. The 250 MHz figures carry the plain names, and the 200 MHz figures carry `_200mhz` before their unit (`spe_200mhz_ps`, `locked_200mhz`).

Each run's CPU time (`settle_cpu_s`, `check_cpu_s`) and wall time (`calibration_wall_min`, `settle_wall_min`, `check_wall_min`, `total_wall_min`) is printed.

### Calibration logic

`ferry_ctrl` holds the PFD in reset and the pump code at zero while any preset is on, searches the bands in three binary steps on div16 and keeps the nearer of the last band and its neighbour on div4, checks an outer band at its outer tap before it raises a range error, trims the pump code from the div4 gain count, and releases the PFD on a falling reference edge. The `logic` bench closes the RTL around the time-stepped model (`model/timestep.py`) with the band curves of each corner in `tests/cases/`, which `tools/curves.py` makes from the vco bench's log (`make curves`). Its cases are listed in `rtl/README.md`. The planted fault `tests/faults/lock_difference_kept.patch` keeps the lock detector's count across a release, and the logic bench must catch it.

## Repository

| Folder | Content |
|---|---|
| `cells/` | xschem leaf cells, the project's device symbols and `xschemrc` |
| `spice/` | Hand-written SPICE above the leaves |
| `rtl/` | The calibration and lock logic |
| `benches/` | ngspice decks and command benches, and the behavioural bench models |
| `ferry/` | Measurement and bench code |
| `model/` | The phase-domain model: step response, noise, ring noise, integer trim and the time-stepped model |
| `tests/` | pytest tests, the logic bench, test cases and planted faults |
| `tools/` | Build helpers, plots and the band curve generator |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table, the design failures and the plots |
