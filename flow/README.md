# Calibration logic layout

The calibration logic `ferry_ctrl` is synthesised, placed, given its clock trees and routed on ASAP7 by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform `asap7`). Yosys reads the SystemVerilog with `read_slang`. The routed block is then timed at the kit's slow corner (SS, 0.63 V, 100 °C) and fast corner (FF, 0.77 V, 25 °C), one corner to an OpenROAD session, with parasitics extracted by OpenRCX with the kit's rules and a 5 % derate on every cell and net, early and late.

You run it with `make flow`, or as the sign-off bench `flow`. The script `flow/run.py` runs each stage of the flow on two cores in `build/flow/work` (under `$SIGNOFF_DIR` when signoff runs it), prints each stage as it ends, and then prints the figures that signoff reads. It stops after detailed routing and extracts the parasitics of the routed block itself (`flow/extraction.tcl`), because the flow's finish stage adds only filler cells, a GDS, IR drop and its own reports, none of which a figure reads. The extraction is the finish stage's own, with the same rules on the same wires, and the SPEF differs from the finish stage's only in the filler names of its name map.

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | Worst setup slack of the two corners |
| `hold_slack_ns` | Worst hold slack of the two corners |
| `violations` | Design rule violations left by the detailed router, plus the nets that break the antenna rule, plus the pins over the Liberty's maximum slew or capacitance at the worse corner |

The script exits non-zero when a stage of the flow fails or when a slack or a count can't be read from the logs. Max fanout is not counted, because the kit's Liberty sets no fanout limit and OpenROAD's count of fanout violations crashes on this block. `make flow-png` runs the flow's finish stage on the last routed block (`flow/run.py --finish`) and draws metals M1 to M7 of its GDS into `doc/flow_routed.png`.

## Clocks

All times in the constraints are in ps and all loads in fF, as the kit's Liberty uses.

| Clock | Port | Period | Rate |
|---|---|---|---|
| `ref_clk` | `ref_clk` | 4000 ps | 250 MHz, the highest reference |
| `pclk` | `pclk` | 10000 ps | 100 MHz, the bus clock of the logic bench |
| `div4` | `div4` | 360 ps | ring at 11.1 GHz, divided by 4 |
| `div16` | `div16` | 1440 ps | ring divided by 16 |
| `fb` | `fb` | 2880 ps | ring divided by 32 |

The bus clock must run faster than a quarter of the reference for the reference monitor to see every beat, and 100 MHz leaves margin above the 62.5 MHz that a 250 MHz reference needs. The fastest ring that runs while the logic counts is about 9 GHz, band 4 at the middle tap at ff in the first step of the band search (8.94 GHz, model bench at ff in the sign-off run on ec9739b). The three divider clocks are timed at 11.1 GHz, 23 % above it, which also covers a search step on a faster band than the model bench met.

The five clocks are declared asynchronous to each other. Every crossing passes a two-stage synchroniser, the divider counts cross as Gray codes, and KCAL, BAND and PUMP are written with CTRL.run clear. The reset is a false path from its port, because each domain releases it through its own synchroniser.

Each port is given a fifth of its clock's period outside the block, for both the input and the output delay, because the bus master and the analog blocks sit beside the logic. `pe` and the analog controls are timed against `ref_clk`, the APB signals against `pclk`. Inputs are driven by a `BUFx2` and outputs carry 2 fF.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `CORNER` | `WC` | Synthesis maps at the slow corner, since the flow's default is the fast one |
| `CORNERS` | `slow fast` | Repair sees both corners |
| `HOLD_SLACK_MARGIN` | 20 ps | Hold repair keeps a margin at the fast corner |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | Repair runs once the clock trees are built, with the constraints read again and the clocks propagated |
| `ADDER_MAP_FILE` | empty | The kit's half-adder map builds each counter's increment as a ripple chain |
| `ASAP7_USE_VT` | `SLVT` | The div4 counter meets 360 ps at the slow corner only in the super-low threshold cells |
| `ABC_CLOCK_PERIOD_IN_PS` | 360 | Synthesis aims at the fastest clock |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45 %, 0.50 | Routes clean in four iterations of the detailed router, before its slow stubborn-tile passes |
| `SKIP_REPORT_METRICS` | 1 | No figure reads the flow's own stage reports, since every figure comes from `flow/signoff_timing.tcl` |
| `DETAILED_ROUTE_ARGS` | the stock arguments and `-no_pin_access` | The detailed router takes the access points that global routing stored instead of computing them again |

The div4 Gray counter sets the block's speed. It increments a 14-bit count and converts it to Gray code between two registers at 360 ps. The first run, with the kit's regular cells and its adder map, missed setup at the slow corner by 0.485 ns, because the increment was a chain of half adders and hold repair had put buffers into it. Without the adder map it missed by 0.164 ns (a chain of OR gates from abc), and in the super-low threshold cells it meets with 27 ps to spare. These three runs were made by hand with the same constraints.

## Figures

These figures come from the sign-off run of the `flow` bench at tt on the logic of commit 5b92286, with the placement and routing settings above. The run took 6 min 38 s of wall time and 630 s of CPU time on a machine shared with other runs, and routing took 277 s of the wall time.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Setup slack | 30.6 ps | 177.4 ps |
| Hold slack | 33.9 ps | 20.0 ps |
| Pins over maximum slew or capacitance | 0 | 0 |
| Nets that break the antenna rule | 0 | 0 |

The detailed router left 837, 45, 19 and then 0 violations after its four iterations, so the script printed `setup_slack_ns = 0.0306`, `hold_slack_ns = 0.0200` and `violations = 0`. The worst setup path is the div4 counter's increment into its count register (`count[2]` to `count[13]`) at the slow corner, and the worst hold check is a bit of the reference domain's configuration synchroniser (`config_to_ref`) at the fast corner. The picture in `doc/flow_routed.png` is of an earlier run on commit e0774d6, at 50 % utilisation.

With the earlier settings (50 % utilisation, a placement density of 0.55 and a second pin access pass) the same logic routed clean only in the router's stubborn-tile passes, after 844, 56, 29, 7 and 7 violations. The bench then took 1042 s of CPU time, of which detailed routing took 810 s, and printed a setup slack of 29.8 ps and a hold slack of 19.7 ps.

## Layout fault

The fault `flow_fast_corner_only` leaves the flow's corner settings at the stock defaults, as in a configuration started from one of the flow's example designs. Synthesis then maps the logic at the fast corner and the flow repairs its timing there alone, so the div4 counter misses setup at the slow corner, which `logic_setup_slack` catches. Run on a copy of the flow settings above with the patch applied, the bench printed `setup_slack_ns = -0.0316` (div4 counter into `count[13]` at the slow corner), `hold_slack_ns = 0.0165` and `violations = 0`.

## Layout versus schematic

The flow's own `make lvs` fails as installed. Run once on this block, it stops while writing the CDL netlist (`cdl.tcl`: `can't read "::env(CDL_FILE)": no such variable`), because the platform names no CDL file for its cells, so KLayout's LVS deck never runs. No LVS is made of this block.
