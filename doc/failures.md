# Design failures

Each note gives what failed, why, and what was changed. Figures are from schematic runs at the corner named.

## pfd: UP and DN pulses too long

The first cut gave 44 ps pulses at tt, where about 25 to 40 ps was wanted. The 0.15 fF wire load dominates the small dynamic nodes, so the three-inverter reset delay was longer than planned. The reset chain was cut to one inverter and the discharge and pull-up devices were raised from 2 to 3 fins, which gives 29.4 ps at tt, 39.6 ps at ss and 23.4 ps at ff (`pfd` bench).

## pfd bench: time step too small at ff

The ff run aborted with "timestep too small" at 5 ns with a 2 ps maximum step, in the parasitic network of the kit inverters that drive the inputs. The bench now uses a 1 ps maximum step.

## lf: preset gates leak more than planned

The off-state leakage of the ten preset gates is 169 pA at tt at the middle tap and up to 8.3 nA at the top of the pump window at 100 °C, against a planned 50 pA. It is mostly NMOS drain junction and gate-induced drain leakage, about 0.5 pA a fin at 0.35 V, and settling C1 within about 20 ns at ss needs some 300 NMOS fins on the filter. The sizes were kept, because 6.2 nA against the smallest pump current (code 31, about 28 µA) is under 1 ps of static phase error. A single series gate from a shared node, with a switch across R1, would cut the filter-side fins by about 2.5 times and was not tried.

## lf: time step too small at ss with a 20 ps step

A quick preset run aborted when the 120-fin bottom-tap gate turned on with a 20 ps maximum step. A 5 ps step runs cleanly, and the lock runs use 2.5 ps.

## clkbuf: duty error of the all-LVT first cut

The first cut, with LVT devices throughout, gave 9.2 % duty error at tt, because the PMOS is about 12 % weaker a fin than the NMOS and the output stage was slow. SLVT PMOS devices, which match the LVT NMOS a fin at every corner, and a 24-fin output stage gave 3.09 % at tt, 4.04 % at ss and 2.48 % at ff (`buf` bench).

## clkbuf: complement path early at ss

The complement path ran about 2 ps ahead of the true path at ss. The pass gate that stands in for the first inverter of the true path was resized to 2/2 fins and the cross-coupled pairs were made stronger, which gives 2.16 ps of skew at ss.

## clkbuf: duty follows the input stage

The input inverter feeds both paths, so its ratio sets the duty of both outputs: 2n/2p LVT left +0.8 % and 2n/3p gave −2.9 %. An RVT NMOS with a 2-fin SLVT PMOS balances it. The cross-coupled stage aligns the crossings but does not correct a duty error at the input, so a 2 % error from the ring would fail the 5 % limit at ss (6.14 % measured with a 48 % source). The ring's own output duty at ss must therefore stay within about 1 % of 50 %, and the `buf` bench drives a 50 % source.

## cp: static phase error over the limit at ss

The `cp` bench gives +42.8 ps at tt and +58.5 ps at ss against ±50 ps, at code 255 with vctrl at vdd − 0.15 V, the offsets weakening UP, and the worst mismatch seed. The current sources run in weak inversion so that code 255 keeps 0.15 V of headroom at ss, and there the ±15 mV offsets on the mirror pairs move UP against DN by about 80 %, which over the PFD's 30 ps overlap is 25 to 40 ps. A switched source also keeps drawing subthreshold charge through its floating source node for the rest of the cycle. Raising the UP sources to 4 fins a unit balanced that tail at tt but not over temperature. Not fixed yet: the next cut ties each bit's switched-source node to an idle node held at vctrl while its switch is open, runs the sources at a stronger inversion level with more devices in series, and widens the amplifier's input pair.

## cp bench: no result at ff

At ff, seed 11 and code 31, every retry (two start-ups, 5 ps and 2 ps steps) stopped with "timestep too small", so the bench gives no figure at ff. The offset-only runs finished, at about +20 ps for code 255 and +23 ps for code 31. Not fixed yet.

## cp bench: gmin stepping reported as fatal

The operating point of the pump with every switch open printed singular-matrix warnings during gmin stepping, which the run wrapper first treated as fatal. The pump bench now finds its operating point by source stepping, and the wrapper no longer treats the warning as fatal, because a run that then fails still ends early and is caught by its stop-time check.

## lock bench: no operating point with the dynamic divider

The TSPC divider's floating nodes have no DC solution, so a deck with a fixed supply failed at the operating point. The lock bench ramps the supplies from zero over 20 ps, and the divider bench does the same.

## lock bench: time step too small at 2.5 ps

The first transistor loop run stopped with "timestep too small" at 34 ns with a 2.5 ps maximum step, and in the sign-off run at tt a 2 ps step stopped the same way in both transistor runs. The transistor runs now use a 1 ps maximum step with the KLU solver, and retry at 0.5 ps when ngspice stops this way.

## lock bench: no band reaches 8.0 GHz at ss

At ss the fastest band ran at 6.26 GHz at the middle tap, so no band reached 8.0 GHz between the outer taps and the lock run stopped before its loop ran (sign-off run, `lock` bench at ss). The ring's current and band capacitance were sized at tt, and the slow corner loses about a quarter of the frequency. The ring was redrawn (see the next three notes) and now reaches 8.58 GHz at ss and comes down to 5.96 GHz at ff (`vco` bench in a sign-off run).

## vco: the band bank could not be widened

The band bank stepped about 4.5 % a band where about 9 % is needed to span 6.4 GHz at ff to 8.0 GHz at ss. The MOS capacitors keep about half their on-state capacitance when they are off, so larger capacitors mostly slowed band 0 (4.3 GHz at ss with three times the capacitance, in a scratch run of the oscillator). Each bank capacitor now floats behind a series switch to its rail, so a step that is off adds little load. The steps run from 13 % at the top to 7.5 % at the bottom, and the worst overlap is 44.4 %, 45.5 % and 27.2 % at tt, ss and ff (`vco` bench in a sign-off run).

## vco: supply shift of stacked inverters

With two devices in series in each ring inverter and no compensation, a held band slowed by 5.5 % for a 5 % supply drop at every corner, whatever the starving level (scratch runs of the oscillator). The ring now has single-device inverters driven by strongly starved sources, so the bias current sets the frequency, and a resistor-fed sense branch takes current out of the fixed branch so that the ring current rises as vdd falls. Its size and slope follow the resistor spread as the reference does. The shift is +0.45 %, +0.53 % and −0.33 % at tt, ss and ff (`vco` bench in a sign-off run).

## vco: reference in triode at low supply

At ff the reference follower had only 70 mV across it and its mirror was in triode, so the reference current fell 6.7 % at ff and 3.4 % at ss when vdd fell 5 % (scratch runs of the oscillator), which showed as a different supply shift at each corner. The reference mirror and follower were widened to keep them saturated.

## lock bench: time step too small in an oscillator run at ff

One of the calibration runs of the oscillator at ff stopped with "timestep too small" at a fixed 1 ps step, so the lock run at ff gave no figure. The same deck ran through with a 0.5 ps maximum step, and the oscillator runs now retry at 0.5 ps as the loop runs do.

## div bench: ring window too short at ss

The divider bench measured the ring's lowest frequency over a 2.5 ns window, which held only 7 periods of the slowest band at ss where 8 were needed, so the bench gave no figure at ss. The ring run now lasts 5 ns, and the bench gives 40 % and 60 % at ss (`signoff sim signoff/ferry.toml div --corner ss`).

## behavioural oscillator stopped with a negative curvature

The behavioural oscillator stopped after about 1.5 cycles whenever its quadratic term was negative, though the frequency stayed positive. The lock bench now fits the model as a line through the locked point, whose slope is that of the band's cubic fit there.

## lock bench: the pump needs 50 ns after power-up

After the supplies ramp up, the pump's bias lines, each with 1 pF, take about 50 ns to settle, and a loop released at 20 ns first moved the wrong way for eight cycles. The settling run now releases the PFD at 80 ns. The check runs start the unit-current line at its settled voltage, and the two lines tied to vdd by their capacitors that far below it, so that all three sit within 1 mV of their settled values 5 ns after power-up, and release the PFD at 12 ns.

## lock bench: power-up lifts vctrl

The supply ramp couples about 30 mV onto vctrl and a few millivolts onto C1, so a check run started at the settled voltages began about 0.3 % fast. With the pump's bias lines preset, the kick on vctrl is about 115 mV at 100 ps, and it then spreads into C1 over some 20 ns. The lock bench now runs the open transistor loop from the settled voltages, starts vctrl and C1 lower by the kick that each takes in the first 100 ps, and moves both by the ring's frequency error in that run over the band's gain, which is the fit error of the behavioural oscillator. In the sign-off run at tt the kick was 115.4 mV and the error +27.9 MHz. From the trimmed start the open loop ran at 7.9891 GHz against 8.0 GHz, and the check run started 15.8 ps from lock for an intended 15.7 ps. At ss the trimmed start still ran 0.33 % fast (8.0266 GHz).

## lock bench: behavioural phase loses accuracy after 80 ns

The behavioural oscillator integrates its whole phase in cycles on one node, which holds some 700 V by the time the PFD is released at 80 ns. ngspice's relative tolerance then allows an error of a large part of a cycle, so the feedback edges of the settling run do not repeat those of its open-loop run, and the loop started about 7 ns of phase error away from the intended 300 ps step (sign-off run at tt). The loop still acquired and locked. The model now integrates only the deviation from its centre frequency, and the divider model adds the centre frequency times the simulation time. A node that holds only the deviation made ngspice stop with "timestep too small" at 0.23 ns with a 2.5 ps step, because the truncation tolerance follows the capacitor's charge, which was now small. The capacitor now hangs from a fixed −1000 V, which gives it a large charge without moving the node. The settling run at tt then starts 297.6 ps from lock for the 300 ps step (sign-off run).

## lock bench: stop-time check failed a finished run

ngspice printed the end time of the check run to six digits, 1.10065e-07 s against a stop time of 1.1006520995557669e-07 s, and the check that a run reached its stop rejected the finished run, so the sign-off run at tt gave no lock figures. The measured window also ended exactly at the stop time. The check run's stop time is now rounded to a whole picosecond and lies a quarter cycle after its last measured edge, and the stop-time check allows a relative shortfall of 1e-5.

## lock bench: kick compensation moved the check run's phase

Starting vctrl and C1 lower by the measured power-up lift changes the ring's frequency by about 30 MHz during the 70 ns wait, which moves fb by about 270 ps against the open-loop run that aligned the reference. The check run at tt therefore started 275 ps from lock instead of 20 ps. It still showed the right count and a correction of the right sign. The reference is now aligned on an open-loop run that starts from exactly the voltages of the check run.

## lock bench: settling window dropped the last fb edge at 200 MHz

With a 200 MHz reference the settling run's last measured reference edge lay less than half a period before the stop, so its fb edge fell outside the fb window, the counts differed, and a settled loop (−5.1 ps, inside the band) was reported unlocked. The window now ends half a period before the stop, and the fb edges are taken within half a period of the first and last reference edges.

## lock bench: settling runs stop at ff

At ff the behavioural open-loop run stops with "timestep too small" at a 2.5 ps step, in both the 250 MHz and the 200 MHz lock runs. At 1 ps its 88 ns took over 13 minutes on a loaded machine, so the 450 ns settling run would take about an hour and the lock runs ran past the bench's 90-minute limit (clean-clone sign-off run, `lock` and `lock200` at ff, both stopped by hand). The settling runs therefore no longer retry at 1 ps, and the lock benches fail at ff with the stop, so the rows they feed are listed as not measured at ff. Not fixed yet: the cause of the short steps in the ff settling deck is not known.

## lock bench: no net rise of vctrl across the first pulse pair at ss

At ss the check run started with the reference 6.6 ps ahead of fb (the settled error of −13.5 ps plus the intended 20 ps), ten fb edges came for ten reference edges, but vctrl moved by −0.004 mV between 20 ps before the first reference edge and 60 ps after the first fb edge, so the bench reported `locked = 0` (sign-off run, `lock` at ss). At ss the PFD's reset pulse lasts about 40 ps and the pump's switches are slower, so 60 ps after fb the pulses are probably not over, and the open loop from the trimmed start also ran 0.33 % fast, which the loop was correcting. Not fixed yet: the sign test must read vctrl once both pulses have ended, from the PFD outputs, and the trim needs a second pass when the first leaves more than 0.1 %.

## vco: standby current in the compensation branch

With `en` low the ring and its reference stop, but about 6 µA still flows through the compensation resistor and its diode at tt, because that branch has no switch on `en` (scratch run of the oscillator). Not fixed yet: the branch needs a series device gated by `en`.

## hold bench: a held band leaves the pump window

The held-band bench keeps, for each target from 6.4 to 8.0 GHz, the band nearest the target at the middle tap at one end of 0 to 100 °C and 0.665 to 0.735 V, and holds it at each of the other three ends. On the present ring every corner misses both rows (`hold` bench, schematic, `signoff sim` at each corner).

| Corner | hold_margin_mv | hold_ugb_mhz | Held points beyond the taps |
|---|---|---|---|
| tt | −184.25 | 3.11 to 20.78 | 98 of 396 |
| ss | −218.00 | 3.26 to 17.75 | 108 of 396 |
| ff | −534.92 | 3.84 to 24.32 | 154 of 396 |

The ring's middle-tap frequency falls by 7 to 10 % from 0 to 100 °C (band 3 at the middle tap at tt runs 7.22 GHz at 0 °C and 6.58 GHz at 100 °C, both at 0.665 V), against the 2 % that the window allows. A band kept cold therefore cannot reach its target hot, and the worst point at tt (7.70 GHz, band 3 kept at 0 °C and 0.735 V, held at 100 °C and 0.665 V) would need 0.696 V against a top tap of 0.512 V. The bandwidth falls where the held vctrl lands near a window edge, because the ring's gain there is about a quarter of the gain that the trim measured between the inner taps, and it rises where the trim was made at low gain and the band is held at high gain. Not fixed yet: the ring's fixed current needs the temperature coefficient that cancels its drift, and its gain at the outer taps must stay within 80 % of the trimmed gain.
## logic: phase window dropped the loop during acquisition

The first lock detector counted `pe` towards a loss from the moment the PFD was released. With the band kept 1.6 % below the target, the phase error stays above the window for the first 20 or so reference cycles of acquisition, so every closed loop was taken for lost and calibration restarted for ever (logic bench, `lock_time` case with test curves at 200 MHz). A run of 16 `pe` cycles now drops only a loop that is already locked, and the running count difference at ±2 still stops a loop that slips during acquisition.

## lockwin: window far above the target at ff

The first chain had eight double-length inverters in the window and gave 92 ps at ff, where 65 to 75 ps was wanted, because the latch needs about 10 ps of overlap above the chain's own delay (scratch bisection of the schematic at ff). The window part of the chain now has six stages, and the bench gives 72 ps at ff. Buffering up and dn inside the cell, so that each drives only the one-fin inverter that the pfd bench loads it with, later raised this to 78 ps.
## model: the ring's bias noise sets the jitter

The model estimates 13.5 ps rms of jitter at 8.0 GHz at tt, 17.9 ps at ss and 9.3 ps at ff, against the specification's 5 ps, and 13.4, 17.8 and 9.3 ps of it come from the noise of the ring's starving lines (model bench at each corner, run by `signoff sim`). Referred to vctrl at tt, the p line carries 289 nV/√Hz and the n line 319 nV/√Hz at 1 MHz (411 nV/√Hz on the n line at ss), against the budget of 28 nV/√Hz, with about 45 nV/√Hz of white noise on the p line itself. At tt the ring's own devices give 0.8 ps and the reference, pump and R1 together about 0.8 ps. The cause is the starving bias of the present ring, whose mirror gates are not filtered, so their device noise modulates the ring at full gain across the loop's bandwidth. Not fixed yet: the ring is being redrawn with light starving and an RC-filtered fixed-current gate. Its lines will be named `vbp`, `vbn` and `vfix`, and the node table in `model/ring.py` must then be changed to those names.

## model bench: band curve file with empty taps

The time-stepped model gave no lock time, because the band curve file of the model bench held most bands at the middle tap only, and a band row with any empty tap cannot be used by the band search. One static ring run of about a minute a point made all 40 points too slow for the bench. The bench now measures the eight bands at the five taps in two stepped transients of 20 points each, run side by side (165 s at tt). Two static runs of band 4 at the 0.36 and 0.64 taps at tt agree with the stepped figures within 4e-5, and the time-stepped model then gives 3.94 µs of lock time at tt (`model` bench, schematic, run by `signoff sim`).
## lock bench: no operating point with the transistor divider at full supply

The check run now starts from an operating point at full supply, and the first such run stopped with "timestep too small" in its initial solution, because the TSPC stages' dynamic nodes float while the ring is held by its enable and the divider clock stands still. The check deck now gives each stage's internal nodes one static state with `.ic`, holds the ring's enable low until 40 ps, and starts the pump side from the operating point of the pump at the locked vctrl. The ring then runs within 1 ns of the start and its frequency stays within 0.01 % from 1 to 10 ns (scratch open-loop run at tt).

## lock bench: the check run could not tell a locked loop from an open one

The old check run read vctrl once, 60 ps after the first fb edge, and took its sign as the sign of the correction, which gave −0.004 mV at ss and +0.001 mV at 200 MHz, values at the noise level. Its count test passed a divide-by-31 or 33 and an open loop 5.5 % off. The check run now starts 40 ps off lock and fits each cycle's change of the fb edge against the phase errors before it, weighted by the filter's share-out of each pulse between C2 and C1, which gives the gain a cycle Icp·R1·Kvco/(N·fref). The loop must come within 0.5 to 2 times the model's value, and every fb period must hold exactly 32 clock edges. Fitting the filter charge alone was not used, because it sees only the pump and an open loop passes it.

## lock bench: spur read from fb edges did not see a ripple

The behavioural ring writes no output edges, and fb samples the phase once a reference period, so a reference ripple folds to DC and the old figure was −142.7 dBc for no ripple and for 50 ps of ripple alike. The spur is now read from the ring model's phase node in the settling run's measured window.

## lock bench: check run started off frequency

The check run's frequency trim divided the open-loop frequency error by the inner-tap secant gain, so ss started 0.33 % fast. The trim now uses the local gain of the band's cubic fit at the locked vctrl. Because the supply no longer ramps, nothing kicks vctrl at the start, and one open-loop run gives both the trim and the fb edge that the reference is aligned to.

## lock bench: behavioural divider stops at a 5 ps step

The settling deck of the typical lock run, rerun with a 5 ps maximum step in place of 2.5 ps, stopped with "timestep too small" at 62.7 ns, where ngspice named the branch of the behavioural divider's output source (`b.xdiv.bfb`), the same node that the old alignment run named when it stopped at ff (scratch run of the deck that `lock` wrote at tt). The divider's tanh edge is steep against a 5 ps step, and the old ff log was not kept, so the exact trigger at ff was not found there. The behavioural runs keep the 2.5 ps step, with which the settling runs at tt and ff finished from the new DC start.

## vco: the redrawn ring ran too fast for the divider

A redrawn ring with a temperature-compensated, RC-filtered fixed current, a degenerated V-to-I and p and n starving from one mirror met the overlap (45.3, 47.4 and 43.3 % at tt, ss and ff), the outer-tap gain (0.82 to 0.86 of the trimmed gain) and cut the bias noise referred to vctrl from 235 to 30 to 48 nV/√Hz at tt (`vco` bench and scratch `.noise` runs, schematic). The model then gave 2.84 ps of jitter at tt, and the `hold` bench 51.7 mV of margin at tt. It was not released, because its fastest band reached 14.07 GHz at tt and 18.86 GHz at ff at the top tap, where the divider miscounted at tt (`div` bench, −100 %), its supply shift at tt was +1.03 % against ±1 %, the held band still drifted 2.1 to 3.6 % against 2 %, and the buffer's duty from the ring with 15 mV on the starving devices was 6.29 % at tt and 7.19 % at ss. The wide V-to-I gives each band a range of about 2 GHz, so the bands must be narrowed and shifted down before the divider can follow, and the starving devices must leave weak inversion for the duty. The vfix filter also takes about 200 ns to charge from power-up with its resistor shorted, longer than the 80 ns that the sequencer waits before the band search. The present ring and its bench stay as they were.

## cp: the repaired pump stops the lock run

A pump with sources of three devices in series (gm/Id near 12), matched switch fins, a replica amplifier with n and p input pairs, and a PFD with tapered, depth-matched outputs met `pfd_pulse` (31.0, 41.0 and 25.2 ps at the switch gates) and gave −34.5 ps at tt and +28.7 ps at ff in the `cp` bench, but −57.7 ps at ss and −12.2 % of current at the bottom of the window at ff. In the lock bench at tt its settling run stopped with "timestep too small" at 11.1 ns with the trapezoidal rule, in the reference driver next to the PFD, as the pump's own benches had (they run with gear integration and a 1 GΩ shunt on every node). A scratch run of the same settling deck with gear integration ran to 210.7 ns and then stopped the same way, at the reference input. The repaired pump and PFD were not released, and the lock benches keep the present ones. The cause of the stop must be found in the settling deck before the pump can be taken in.
## vco: held band drifted with temperature

Band 3 at the middle tap ran 7.316 GHz at 0 °C and 6.568 GHz at 100 °C at tt (−10.2 %), because the fixed starving current came from the Vgs of a device at moderate density across a resistor and fell 13 % as it heated. The bias was redrawn. A degenerated V-to-I from vctrl now adds to a fixed current from a weak-inversion Vgs reference, whose fall with heat cancels the rise of the V-to-I, and a resistor from vdd into the fixed branch cancels the speed-up of the starved ring at low supply. With a 1:1 reference at 20 fins, band 3 at the middle tap moved 1.5 % (tt), 2.5 % (ss) and 1.1 % (ff) between 0 and 100 °C at 0.95 and 1.05 of vdd (scratch runs of the oscillator, before the V-to-I was widened to 48 fins).

## vco: bias lines kicked by the ring

In the first cut of the new bias the diodes alone held `vbp` and `vbn`, and the ring's edges, coupled through the gate-drain capacitance of the wide starving devices, lifted the average of `vbp` by about 60 mV during oscillation (0.45 V against 0.39 V at the operating point, scratch run at tt). The frequency then depended on the kick. Each line now has 0.5 pF to its own rail, which leaves the pole of the diode and the line above 300 MHz.

## vco: bias filter too slow for a 5 ns bench

The 6 pF filter capacitor on `vfix` charges from the 15 µA fixed branch, which takes about 200 ns after `en` rises even with the filter resistor shorted. The oscillator, divider and buffer benches therefore start the ring from its operating point with `en` and `settle` tied high, and hold one ring node low for the operating point only (`.ic`), so that the ring starts at once. Not fixed yet: in the system this settling time after reset is longer than the 80 ns start-up wait of the sequencer, so the settle switch needs a faster charge path (a wider copy of the fixed diode fed only while `settle` is high) or the wait must grow.

## vco: a light starve lost the supply cancellation

With the starving devices at 240 fins and the inverters at 220 fins, a 5 % supply step moved band 3 by −1.9 % at tt, and at 400 fins with 360-fin inverters by under 0.5 % (scratch runs). A strongly starved ring speeds up as its swing falls, and a lightly starved one slows with its inverters. The starving ratio was set for the frequency range and the rest is cancelled by the supply share of the fixed branch.

## vco: time step too small at ff

A run of band 3 at the 0.36 tap at ff stopped with "timestep too small" at 0.74 ns with a 1 ps step (scratch run). The oscillator bench reruns such a point at a 0.5 ps maximum step, as the lock bench does.

## vco: ring duty moves with offsets on the starving devices

With the `buf` bench driving `clkbuf` from the ring, 15 mV on the three p starving devices against the three n starving devices moves the ring's output duty from 50.6 % to 53.9 % and 47.2 % and its frequency by −6 % and +3 %, and `clk_p` reaches 55.6 % and 44.0 % at tt. The duty error is 6.29 % at tt and 7.19 % at ss against 5 % (`signoff sim signoff/ferry.toml buf` at tt and ss). The p and n starving currents come from one chain of mirrors, but the starving devices themselves run at about 4 µA a fin, in weak inversion, so 15 mV changes each of their currents by some 30 %. Not fixed yet: the starving devices need a lower gm/Id, either fewer fins at a higher current density with a separate low-Vsg summing diode for the V-to-I, or source degeneration of each starving device matched in its diode.

## vco: bias noise above its budget

`.noise` with vctrl at the middle tap and the filter resistor in circuit gives, referred to vctrl at 1 MHz at tt, 43.8 nV/√Hz on `vbp` and 64.3 nV/√Hz on `vbn` with single-length diodes and a 2 pF filter, and 30.6 and 47.8 nV/√Hz with double-length diodes and 6 pF, against 28 nV/√Hz (was 235). The white floor at 10 MHz is 26 and 42 nV/√Hz, so the remainder is the channel noise of the diodes and of the n-side copy against a V-to-I of about 0.3 mS. Not fixed yet: a lower gm in the three bias devices of the n side, or a larger V-to-I transconductance at the same gain within a band.

## vco: held band drift after the double-length diodes

Band 3 at the middle tap moves 3.37 % at tt, 2.08 % at ss and 3.59 % at ff over 0 to 100 °C and 0.95 to 1.05 of vdd, against 2 % (`signoff sim signoff/ferry.toml vco` at each corner). With single-length diodes the same reference gave 1.88 % at tt. The stacked diodes sit at a higher Vsg, which leaves the V-to-I less headroom when hot, so the ring now slows with heat at tt and ff. The supply share also no longer suits every corner: a 5 % supply drop moves the band +1.03 % at tt, −0.77 % at ss and +0.90 % at ff, so one resistor value cannot hold all three within ±1 % with margin. Not fixed yet: the reference needs fewer fins (a less negative temperature coefficient) and the supply share a slope that follows the process, retuned at all three corners.

## vco: standby current not measured on the final bias

With `en` low the fixed source keeps running until the 6 pF on `vfix` has emptied through the one-fin pull-down, about 150 ns, so a reading 3 ns after `en` falls gave 794 µA at tt, and a run to 300 ns stopped with "timestep too small" at 60 ps with a 20 ps maximum step (scratch run). With a series switch in the fixed source instead, the bench read 2.8 µA at ff, but the switch cut the fixed current by about 9 %. The oscillator bench no longer prints a standby figure. Not fixed yet: a standby run that reaches the settled state, or a faster pull-down on `vfix` whose leakage stays small against the filter resistor.

## div bench: the divider misses the new ring's top at tt

The redrawn ring reaches 14.05 GHz in band 0 at the 0.77 tap at tt (3.8 to 14.1 GHz over all bands, against 4.5 to 11.2 GHz before). At that input the divider chain counted 15 input cycles for a div16 period and passed at 1.02 times it, so the sweep stopped at its first point and the bench gave −100 % for `divider_top` (`signoff sim signoff/ferry.toml div --corner tt`). The bottom margin is 60 %. Not fixed yet: the ring's range is far wider than the 6.4 to 8.0 GHz that calibration needs (band 0 at 0.77 of vdd reaches 11.1 GHz at ss), so the base load of the ring can rise and the band steps shrink, or the first divider stage must be made faster.

## vco: range narrowed below the divider chain

The fastest band of the redrawn ring reached 14.07 GHz at tt and 18.86 GHz at ff at the 0.77 tap, beyond the divider chain, while the slowest band at the 0.23 tap ran 3.83 GHz at tt, far below the 6.4 GHz that calibration needs. The bank's steps were 80 fins and nothing loaded band 0 but the ring itself. Each ring node now carries a fixed n and p MOS load of 100 fins each, and the bank steps are 50 fins (switches 9 fins a step). With the same V-to-I each band still spans about 1.4 to 1 between the outer taps, so the overlap rose to 69 to 71 %. The ring now covers 4.53 to 11.07 GHz at tt, 3.73 to 8.89 GHz at ss and 6.03 to 14.60 GHz at ff (`signoff sim signoff/ferry.toml vco` at each corner, schematic), and the div bench divides correctly from 60 % below to at least 40 % above the ring's range at tt.

## vco: supply shift and drift of the held band after the range change

With the new load, band 3 at the middle tap still slowed by 2.2 % from 0 to 100 °C at tt, and a 5 % supply drop moved it +0.96 % hot at tt and −0.78 % cold at ss (scratch runs, 12 transients a corner). The ring speeds up at low supply when hot and slows when cold, because the Vt of its inverters falls with heat, so the hot and cold shifts lie about 0.9 % apart at every corner and one supply share cannot centre both. The reference device was cut from 20 to 12 fins, which makes the fixed current rise with heat and cuts the drift, and the supply share resistor was set to 43 kΩ, half-way between the hot shift at tt and the cold shift at ss. The vco bench then gave supply shifts of +0.85 % (tt), −0.89 % (ss) and +0.68 % (ff), and held-band drifts of 2.10, 1.23 and 2.30 % against 2 %. Not fixed yet: a supply share whose slope rises with heat, so that the hot and cold shifts meet.

## vco: duty error from the ring cancelled at its output

The fix for the ring's duty error (15 mV on the starving devices) was taken at the ring's output rather than in the starving devices. The second buffer stage of `out` now has a one-fin inverter driven from `buf1` (ring2 after one inversion) beside the two-fin inverter driven from ring0. Every ring node carries the same duty error, and the blended path takes ring0 inverted and ring2 twice inverted, so the two errors have opposite signs and the weights cancel them. With equal two-fin weights the error reversed (the ring's duty at `out` moved from 53.9 and 47.2 % to 47.7 and 51.9 %), and with the one-fin blend it moved by ±0.5 %. The `buf` bench then gave a duty error of 2.87 % at tt and 4.17 % at ss against 5 %, of which about 2 to 3 % is the buffer's own offsets (`signoff sim signoff/ferry.toml buf` at tt and ss, schematic). The ring's frequency and its loads are unchanged.

## vco: bias noise on the n line

With the range change, `.noise` of the held ring (band 3, vctrl at the middle tap, filter in circuit, the deck of the model's bias noise run) gave 24.8 and 37.5 nV/√Hz on `vbp` and `vbn` at 1 MHz referred to vctrl at tt, against 28. The n line carries the p diode's noise through the copy and adds the copy's and the n diode's own. The white channel noise of the chain, referred to vctrl, falls as the square root of the chain's current when every device of the chain scales with it, because the V-to-I transconductance scales too. Three times the chain gave 22.5 on `vbn` at tt but 32.1 at ss. Five times the chain (diodes and copy 400 fins a half, V-to-I 240 fins over 600 Ω, fixed source 115 fins over 200 Ω, 2.5 pF on each line) gave 16.6 and 25.2 at ss and 19.3 and 23.6 at ff (scratch runs of the same deck). The starving devices and the ring are unchanged, so the band curves moved by under 0.1 %, and the oscillator's power at tt rose from 0.99 to 2.10 mW (vco bench).

## vco: frequency lags a large vctrl step by a few nanoseconds

The `hold` bench at ss stopped with "a band curve does not rise with vctrl", because in its stepped transients band 1 read 6.33 GHz at the 0.23 tap and 6.27 GHz at the 0.36 tap (0 °C, 0.665 V). Each band's first window at 0.23 of vdd follows the previous band's window at 0.77, and the ring had not settled within the 0.4 ns that the stepped runs allow. A scratch stepped run at ss (band 0 at 0.77, then band 1 at 0.23, 0.36, 0.23 and 0.23, 1.6 ns windows) gave 6.46, 6.23, 5.96 and 5.82 GHz for band 1, where the vco bench gives 5.82 GHz at 0.23. The ring before the range change gave the same lag in the same run (7.20, 6.95, 6.65 and 6.47 GHz, against 6.46 GHz in its vco bench), and so did the present ring with the bias chain at its former size, so the lag does not come from the fixed load, the bank steps or the wider chain. Its cause was not found. Not fixed yet: the stepped runs need a longer settling time after a large step, or an order of points that steps vctrl by one tap at a time.

## vco: vfix settled slowly through a one-sided filter short

With `settle` high the filter resistor was shorted by a two-fin n device alone. As `vfix` rose towards its 0.51 V operating point, that device's gate drive fell to about 0.19 V and it nearly turned off, so the last part of the charge went through the 1 MΩ resistor. A run of the ring from its operating point with `vfix` held at zero for the operating point only (band 3, middle tap, tt) reached 5.14 GHz of the final 7.25 GHz at 164 ns, with `vfix` still 107 mV short and closing with a time constant near 150 ns, and then stopped with "timestep too small" (scratch run, 1.5 ps step). The short is now a transmission gate, with a four-fin p device driven from an inverted `settle`. Both its ends sit at the same voltage once `settle` falls, so it adds no leakage into `vfix`. Bias-only runs (ring nodes held at half the supply, as in the bias noise deck, 10 ps step) give the time from the start of the charge until the fixed current is within 0.2 % of the total starving current, which bounds the frequency error at 0.2 %: 444 ns at tt, 849 ns at ss and 192 ns at ff. The same run with the n device alone still had 701 µA of the final 752 µA of fixed current at 1 µs at tt. The sequencer must wait at least 850 ns after `en` rises before the band search. A faster charge path (a wider switched copy of the fixed branch, with its own share of the supply current) was not drawn, and no transient of the oscillating ring reached the settled state, because every such run stopped with "timestep too small" between 60 and 165 ns.

## cp: repaired pump still kept out

The repaired pump and PFD were taken up again. The lock run's settling deck had stopped at 11 ns at tt because the pump's dummy load inverters on `upb` and `dn` drove no load of their own, so their output node had a time constant far below the 2.5 ps step and rang under the trapezoidal rule until Newton failed (ngspice named `refmid`, only the first free node of the deck). With the dummies' drains on their own rails, the lock bench locked at tt (−8.9 ps, −79.0 dBc) and ss (−12.7 ps, −66.3 dBc) on those cells, but at ff its settling run still stopped at 11.03 ns, in the step where fb turns the down switches on, with trapezoidal and with gear integration alike (`signoff sim signoff/ferry.toml lock` at each corner, on the repaired cells). The same cells missed `spe_pump` at ss (−57.7 ps, from the up stacks' switched nodes, which decay through the stack in subthreshold for the whole cycle at vctrl = 0.15 V) and the pump current at ff (−12.2 % at the bottom of the window, against +8.8 % at the top). Because the lock at ff is a met row, the present pump and PFD stay. Not fixed yet: a pump that steers each stack's current into a node held at vctrl between pulses, and the cause of the ff stop.

## stepped runs: windows read before the bias lines settled

The lag of the ring after a large vctrl step (above) is the settling of its bias lines `vbp` and `vbn`. A stepped run at ss from band 1 at 0.77 of vdd to 0.23 showed both lines and the frequency closing with a time constant near 0.55 ns (8.15 GHz before the step, 6.05 GHz 1.2 ns after it, 5.815 GHz settled), while `vfix` stayed put (scratch run of the stepped deck at ss). The stepped runs now group their points by vctrl, so that mostly the band steps between windows, and run the first point after each vctrl step twice, reading only its second window. The `hold` bench then ran at ss (hold_margin +100.1 mV, hold_ugb 9.55 to 12.86 MHz), and at tt its least held bandwidth rose from 8.83 to 10.55 MHz, because the low reading had come from a window read too early (`signoff sim` runs of the hold bench).

## lock bench: the 200 MHz runs started late

Signoff starts the bench runs in the order of the rows that name them, and the 200 MHz lock runs, which had their own bench and only project rows, started about 31 minutes into the sign-off run and set its end. Both references now run in one lock bench, side by side, sharing the middle-tap runs of the band choice, and the check runs take a 2 ps maximum step, which cut their CPU time by about 40 % at tt.

## lock bench: check runs at ff fell back to 1 ps part of the way through

In the clean-clone run on cef2505 both open-loop runs at ff stopped ngspice with "timestep too small" at a 2 ps step and ran again at 1 ps, and then both check runs, which still started at 2 ps, stopped part of the way through and ran again at 1 ps, costing about 5 and 10 minutes of the 47-minute lock run at ff. A check run at another step than its open-loop run would also take a frequency correction measured at the wrong step. The check run now starts at the step that its open-loop run finished (clean-clone run on f2d3706: lock at ff 46.3 minutes, the whole run 55 minutes).

## sign-off run: 60 minutes of spec with the model bench split in four

The two circuit faults rerun their rows alone after the spec check, and the model bench then runs at every corner, so it had to get shorter. A first cut split its band table into four stepped runs of two bands each, started every ring run at ff at the second step, and split the ring's 30 kicks into two runs side by side. In a local `signoff run` on 056d259 the spec check took 3589 s against 3227 s on f2d3706: the four band runs read 14 windows for 10 points where two had read 24 for 20, so the band table did more work, and the lock bench's calibration at ff, started at 0.5 ps in all 16 of its oscillator runs where only 5 had stopped at 1 ps, took 15.9 minutes against 12.4. The band table now runs one stepped transient a tap, eight bands each with no vctrl step inside (40 windows in all, against 48), the lock bench's oscillator runs keep 1 ps first, and its calibration runs its eight middle-tap runs at once and both references' tap runs at once, where it had run two at a time. Only the model bench's band runs and the lock bench's open-loop runs start at the second step at ff. The clean-clone run on cb02952 then took 58.3 minutes: spec 3076 s, the three faults 405 s, with the lock run at ff starting 10.5 minutes in and taking 41.1.

## lf: held bandwidth at ff, b = 40 at the same trim constant

`hold_ugb` gave 11.12 to 16.29 MHz at ff against 9 to 15 MHz, with 10.55 to 14.21 at tt and 9.55 to 12.86 at ss (sign-off run on a465a09). Two effects add up at ff. The loop gain at a held point lies between 0.80 and 1.23 of its target (0.86 to 1.18 at tt), because the pump current follows the supply of the end where the band is held while its code was trimmed at another end (0.905 to 1.105), and the ring's local gain at the held vctrl lies between 0.87 and 1.11 of the inner-tap gain that the trim measured. The fast R·C (0.416 of nominal) then moves the zero from 2.18 to 5.24 MHz and the third pole from 41 to 99 MHz, and both raise the crossing. At ff the drawn filter with nominal R·C would give 9.92 to 14.63 MHz. These splits come from the hold bench's own calculation (`ferry/hold.py`) repeated on the band curves in that run's log, which gives the bench's figures to the last digit.

The first attempt moved the zero and the pole away from the crossing without touching the trim constant. R1 stayed at 10 kΩ, and C1 = 18.8 pF with C2 = 0.473 pF (b = 40) needs the same Icp·R1·Kvco for a 12 MHz crossing, so KCAL stayed at 13654 at 200 MHz. The `hold` bench at ff gave 10.42 to 15.77 MHz, and the same calculation gives 10.51 to 14.14 at tt and 9.48 to 12.63 at ss. It missed because a fixed trim constant pins the third pole near 35 MHz at tt, and at ff it moves to 83 MHz, where it no longer lowers the crossing of the high-gain points. The filter was drawn back.

## lf: held bandwidth at ff, b = 80 with the zero at 1 MHz

The second attempt put the zero at 0.99 MHz and the third pole at 81 MHz (C1 = 16 pF, C2 = 0.2 pF, R1 = 10 kΩ, c about 12), with KCAL recomputed for a 12 MHz crossing (12865 at 200 MHz). The `hold` bench at ff gave 10.07 to 15.39 MHz, and the same calculation gives 10.44 to 14.38 at tt and 9.95 to 14.00 at ss. The `model` bench at ff gave ugb 11.24 to 13.11 MHz, a phase margin of at least 68.3°, 1.35 ps of jitter and a lock time of 5.45 µs (5.16 µs with the drawn filter). The fast R·C now lifts the crossing less, but with the pole far above the crossing the bandwidth follows the held point's loop gain almost one for one, so the top at ff stays above 15 MHz and the top at ss rises from 12.86 to 14.00 MHz. The filter was drawn back.

## lf: held bandwidth at ff, no practical filter holds it

The third attempt took the best filter of a sweep over C1 from 4 to 20 pF and C2 from 0.1 to 0.9 pF (56 filters, R1 = 10 kΩ, KCAL recomputed for each, all 396 held points at each corner): C1 = 20 pF and C2 = 0.1 pF (b = 200). The `hold` bench at ff gave 9.96 to 15.12 MHz, and the same calculation gives 10.57 to 14.36 at tt and 10.21 to 14.23 at ss. Larger values gain little. With C1 = 40 pF and C2 = 50 fF the top at ff is 14.94 MHz, and with a 1 nF C1 and a 5 fF C2 it is 14.72 MHz, but a C2 of that size is below the parasitic capacitance at vctrl.

A practical passive filter cannot hold the row with the trim aimed at 12 MHz. The drawn filter compresses the loop-gain spread of 1.54 at ff, because the third pole lowers the crossing at high gain and the zero lifts it at low gain, but both move up with the fast R·C. A filter whose zero and pole are far enough away to be insensitive to R·C no longer compresses, and the gain spread alone then spans about 9.7 to 14.8 MHz around 12 MHz. The same calculation gives these what-if ranges with the drawn filter.

| Change | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| None (drawn filter) | 10.55 to 14.21 | 9.55 to 12.86 | 11.12 to 16.29 |
| Trim that cancels the R·C shift of the bandwidth | 10.55 to 14.21 | 10.26 to 14.20 | 9.92 to 14.63 |
| Pump current that does not follow vdd | 10.95 to 13.67 | 9.98 to 12.36 | 11.62 to 15.65 |
| Both | 10.95 to 13.67 | 10.75 to 13.58 | 10.35 to 14.10 |

The filter is drawn as before, and the row stays unmet. Not fixed yet: a trim that measures R·C would hold the row by 2.5 % at the top at ff, and by 6 % together with a pump reference that does not follow the supply. The pump's unit current is set across a resistor of R1's kind, so its charge on C1 over a counted number of reference cycles, read as a gain count against the tap span, gives R1·C1 in reference periods with the supply cancelled. A separate 192-cycle count would add about 1 µs to a lock time of 5.0 to 5.2 µs against 6 µs, so it would have to share the gain measurement's windows.

## lf: held bandwidth centred by the trim, b = 80

With the trim aimed at 12 MHz and the drawn filter, the held points ran from 10.55 to 14.21 MHz at tt, 9.55 to 12.86 MHz at ss and 11.12 to 16.29 MHz at ff (`hold` bench at each corner on 907d9c1). Over the three corners that is a ratio of 1.71, more than the 1.67 of the window, so no trim target could hold the drawn filter. The filter is now C1 = 16 pF, C2 = 0.2 pF and R1 = 10 kΩ (b = 80, the filter of the second attempt), and the trim aims at 11.25 MHz. KCAL is 12039 at 200 MHz, 10702 at 225 MHz and 9631 at 250 MHz.

The target and the filter were chosen on the hold bench's own calculation (`ferry/hold.py`), repeated on the band curves of a `hold` run at each corner, which gives the bench's figures within 0.01 %. The trim target was stepped by 20 kHz from 10.6 to 12.0 MHz for each of 56 filters (C1 from 7.3 to 30 pF, C2 from 0.05 to 0.41 pF). The drawn filter holds at no target, and its best is 0.6 % outside the window at 11.2 MHz (9.11 MHz at ss, 15.09 MHz at ff). Changing C2 alone (0.05 to 0.3 pF) gives at most 1.9 % of margin, and changing C1 alone (up to 30 pF) at most 2.7 %. The b = 80 filter gives 4.1 to 4.6 % between 11.16 and 11.26 MHz, with a phase margin of at least 67.8° at every held point. Larger filters gain under 1 % more (about 5 % at C1 = 16 to 20 pF and C2 = 0.05 to 0.1 pF), at a larger C1 or a smaller C2.

The integer trim moves the code of single held points by 2.5 to 3 % at a time, so the margin against the target is a staircase. With b = 80 it is under 1.7 % up to 11.14 MHz, 4.6 % at 11.16 and 11.18 MHz, 4.1 to 4.2 % from 11.20 to 11.26 MHz, 3.5 to 3.9 % up to 11.34 MHz, 2.6 to 2.7 % up to 11.44 MHz and under 1.8 % above. The target of 11.25 MHz sits in the middle of the widest run above 3.5 % (11.16 to 11.34 MHz), at 4.1 % of margin. The step at 11.16 MHz would give 0.5 % more, but it lies 0.02 MHz from the 1.7 % step below it, and 11.25 MHz is nearer the 12 MHz nominal.

| Bench | tt | ss | ff |
|---|---|---|---|
| `hold`, hold_ugb (MHz) | 9.816 to 13.436 | 9.417 to 12.986 | 9.573 to 14.414 |
| `hold`, hold_margin (mV) | 115.53 | 100.08 | 83.32 |
| `model`, ugb (MHz) | 11.705 to 11.799 | 11.728 to 11.909 | 10.683 to 12.405 |
| `model`, phase_margin (°) | 72.91 to 74.26 | 69.89 to 70.90 | 68.15 to 70.24 |
| `model`, jitter (ps) | 1.674 | 2.171 | 1.397 |
| `model`, lock_time (µs) | 5.170 | 4.985 | 5.485 |

Each figure comes from `signoff sim signoff/ferry.toml hold` or `model` at that corner on 60da4b2, from schematic band curves. The `lock` bench at tt locked at 250 and 200 MHz, with a static phase error of −9.15 and −9.70 ps, a spur of −47.2 and −45.8 dBc, 2.98 % between the model and the transistors, and 2.73 mW. The trimmed bandwidth in the `model` bench lies above the 11.25 MHz target, because the bench uses the pump current measured at the locked vctrl, the local gain there and the sampled loop, while the trim works from the nominal unit current, the inner-tap gain and the continuous loop.

The change has three costs. The lock time at ff rose from 5.16 to 5.49 µs against 6 µs, because the zero at 1 MHz leaves a slow tail in the step response. The reference spur at tt rose from −58.8 to −47.2 dBc (−57.6 to −45.8 dBc at 200 MHz), because C2 is halved and the third pole moved from 41 to 81 MHz. The presets take about twice as long to settle C1. In scratch runs of `bias` and `lf` alone at ss, C1 came within 1 mV of the tap 50.8 ns after the step from the 0.36 to the 0.64 tap (23.4 ns with 7.3 pF) and 43.6 ns after the step back to the middle tap (20.1 ns). When the gain count starts 16 cycles after its step (64 ns at 250 MHz), C1 is 0.38 mV and vctrl 0.06 mV short, and when the loop closes 19 cycles after the return (76 ns), C1 is 0.11 mV off. The ripple capacitor fault now draws C2 at 2 pF, and the `model` bench on a patched copy gave phase margins of 40.95° at tt and 31.73° at ss against 45°, so phase_margin fails (50.91° at ff).

## vco: a supply share whose slope rises with heat

The 43 kΩ share resistor was to be replaced by a path whose conductance rises with heat, so that the hot and cold supply shifts meet. A 30 kΩ share moved both shifts by about −0.47 % at tt, so 1 µS of share conductance moves the shift by about 0.047 %, and closing the 0.9 % gap at tt needs a share of about 14 µS at 0 °C and 33 µS at 100 °C (scratch runs of band 3 at the middle tap, six points a corner). DC sweeps of single fins give that ratio only in weak inversion: an lvt p device with 80 mV across it conducts 1.6 times more at 100 °C than at 0 °C at a Vsg of 0.30 V and 2.9 times at 0.25 V, at every corner within 3 %. Its current rises with its conductance, so the share would lift the fixed current by about 20 % from 0 to 100 °C, far more than the reference can take back. The path was not drawn.

## vco: slvt ring inverters with the reference alone

With slvt inverters the ring's supply shift no longer depends on temperature, because their overdrive is large against the fall of Vt with heat. With the 43 kΩ share a 5 % supply drop moved band 3 by +2.31 % cold and +2.28 % hot at tt and +1.79 and +1.99 % at ss, against −0.05 and +0.85 % at tt with lvt inverters. Slvt on one side only left half the gap (0.49 % at tt and 0.82 % at ss with the n side in slvt). The ring with slvt inverters, however, slows by about 5 % from 0 to 100 °C at a fixed starving current, against about 2 % with lvt inverters, and the fixed current was flat over temperature. A 10 kΩ share centred the shifts, and the reference at 8 and 5 fins gave drifts of 1.98, 2.03 and 2.43 % and 1.41, 1.98 and 2.25 % at tt, ss and ff. At 3 fins the reference ran short of headroom at low supply (15.9 µA at 0.95 of vdd against 17.0 µA at 1.0 at ss and 0 °C), and both shifts at ss reached −1.9 and −1.1 %. The best design found with the n side in slvt gave 1.56, 0.94 and 1.60 % with a 22 kΩ share and 8 reference fins, but with too little margin and the band 9 % fast (all scratch runs).

## vco: held band drift met with slvt inverters and a warmer fixed source

The ring inverters are slvt, and the rest of the ring's slowdown with heat is taken up by the fixed current source. It now runs at under half the current density of its diode (108 fins over 285 Ω against 2 fins over 5.4 kΩ), so the difference of their Vgs grows with heat. The fixed current then rises by 1.5, 2.1 and 0.4 % from 0 to 100 °C at tt, ss and ff, while the reference current, now from 8 fins, falls by 13 % (scratch runs). The supply share is 6 kΩ, about 15 µA at tt, and its enable switch has 16 fins so that it drops about 6 mV. These values were set by Newton steps on the supply shift, the temperature drift and the frequency at tt, then checked at every corner. With the V-to-I unchanged the outer-tap gain ratio fell to 0.803 at tt, at the 0.23 tap (vco bench). The V-to-I was widened from 240 to 320 fins, which conducts more at the 0.23 tap, and its degeneration was raised from 600 to 630 Ω to take back part of the rise in gain. At 650 Ω the bias noise at ss rose to 27.9 nV/√Hz (scratch `.noise` runs of the model's bias noise deck).

| Figure | tt | ss | ff |
|---|---|---|---|
| held band drift (%) | 0.952 | 1.130 | 0.999 |
| supply shift (%) | +0.241 | −0.468 | +0.178 |
| outer-tap gain ratio | 0.828 | 0.861 | 0.837 |
| lowest band at 0.23 of vdd (GHz) | 4.593 | 3.794 | 6.074 |
| highest band at 0.77 of vdd (GHz) | 11.058 | 8.883 | 14.533 |
| overlap (%) | 73.6 | 73.6 | 72.6 |
| oscillator power (mW) | 2.305 | 1.571 | 3.910 |

The figures are from `signoff sim signoff/ferry.toml vco` at each corner (schematic). The inner gain rose by about 6 % at tt (5.80 to 9.49 GHz/V over the bands, against 5.44 to 9.03), and the power at tt by 0.21 mW. The model bench at ss gives 25.06 nV/√Hz of bias noise (was 25.2), a bandwidth of 11.63 to 11.95 MHz, 55.0° of phase margin and 2.34 ps of jitter. The lock bench at tt, run with two simulations at a time, locks at 250 and 200 MHz with spurs of −57.9 and −56.5 dBc and static errors of −6.2 and −7.0 ps, and the PLL draws 2.93 mW in lock (was 2.73). The divider keeps its 40 % margin at ff (`div`), and the buffer's duty error at ss rose from 4.17 to 4.55 % against 5 % (`buf`), with the ring's own duty at 50.1 %. The `hold` bench at ff gives 67.1 mV of margin, against 83.3 mV before, at band 7 held at 100 °C and 0.735 V. There vctrl sits 16 mV lower. The likely cause is the larger supply share, which weighs more against the small V-to-I current at a low tap, so that a high supply speeds the ring up there. No run separated it from the other changes. At tt and ss the hold margin rose to 120.2 and 110.4 mV (was 115.5 and 100.1), and the held bandwidth at ff now reaches 15.78 MHz against 15 (was 16.29). The buffer's duty error fell to 2.77 % at tt and 2.03 % at ff.

## cp: current steering removes the switched-node charge, weak-inversion offsets remain

The pump was redrawn to steer each bit's up and down current either into vctrl or into a node `dump` that a two-stage buffer holds at vctrl, so every source runs all the time and its drain never floats or moves between pulses. Each bit has an output switch and a dump switch on each side, driven by NAND and NOR gates on all four PFD outputs, so the dummy loads on `upb` and `dn` were dropped. The reference, the pmos bias diode and the replica lost the switch replicas on the rail side, and the replica's switches sit between its sources and `rep`. With the sources as before (two pmos of 4 fins a unit, three nmos of 2 fins a unit, in weak inversion) the `cp` bench at ss gave charges of either sign with the offsets (+0.52 and −0.63 fC at code 31 and 0.15 V, where the switched-source pump gave +1.00 and −0.01 fC), so the fixed part from the switched nodes had gone. The offsets still moved up against down by about 70 %, seed 11 at code 255 and 0.15 V had not settled after four cycles (−15.6 fC, −18.9 fC the cycle before), and spe_pump was 97.1 ps (`signoff sim signoff/ferry.toml cp --corner ss` on that cut). Operating points of that cut at ss also put `dump` 9 to 37 mV and `rep` up to 14 mV below vctrl at the top of the window, because neither amplifier could pull its output low enough there.

## cp: steered sources at a gm/Id near 14

The sources are now four devices in series at one fin a unit (pmos SLVT for up, nmos LVT for down), and the reference diode, the pmos bias diode, the replica (32 units) and the buffer's sink are built from the same stacks. The replica amplifier drives `vbp` through a pmos and an nmos mirror, so that `vbp` can swing close to either rail, and the buffer's devices are SLVT. Operating points at code 255 put the offsets' mismatch at ±41 % at ss, ±45 % at tt and ±42 % at ff, `dump` within 15 mV of vctrl and the currents within −6 to +5 % of nominal over the window at every corner. With a 256-fin output device in the buffer the `cp` bench gave 36.5 ps at ss, but its dc sweep at tt stopped for code 63 ("Transient op failed" after source stepping). A scratch run of that dc deck with an ideal buffer converged in every sweep, and so did the dc decks of all three corners with a 128- or 192-fin output device.

## cp: dump buffer too slow for seed 11

With a 128-fin output device the `cp` bench gave 42.6 ps at tt and 51.5 ps at ss, both from seed 11 at code 255 and vctrl = 0.15 V with the offsets weakening up, whose charge was still moving after four cycles (−8.0 fC against −12.1 fC the cycle before at ss). Every other run had settled, and the worst of them was seed 53 at the same point. The buffer's loop, with a 0.2 pF Miller capacitor and a 16-unit tail, took most of a 5 ns cycle to recover from the step in its load current at each pulse. With a 32-unit tail, a 0.1 pF Miller capacitor and a 192-fin output device, seed 11 settles to within 0.02 fC between the last two cycles, and the bench gives 26.4 ps at tt and 32.1 ps at ss (`signoff sim signoff/ferry.toml cp` at each corner).

## cp bench: PFD released halfway between the rails

At ff the runs of seeds 11 and 41 stopped with "timestep too small" at the first reference edge (1.04 ns), with trapezoidal and with gear integration alike, and seed 79 found no operating point, each on its first start-up, so the bench printed ngspice's words and signoff gave no figure, as it had for the switched-source pump. A saved run of seed 11 showed the cause. The deck tied the PFD's `en` to vdd, and its operating point left the reset loop halfway between the rails (`au` 0.39 V, `d0` 0.36 V, `rst` 0.15 V), which resolved during the first nanosecond into a state with `dn` at 0.68 V and `ad` held at 0.31 V, and the run stopped at the first reset after it. The stop needs the PFD's own mismatch: a run with only the PFD's thresholds offset stops, one with only the PFD's at zero runs through, and no single device carries it. The bench now holds `en` low at the operating point and raises it at 0.2 ns, as the lock bench does, so the PFD starts in reset. The bench then runs at ff without a retry and gives 21.3 ps, and tt and ss are unchanged (26.4 and 32.1 ps).

## cp: doubled wire load

At 0.30 fF the `cp` bench gives 36.0 ps at tt, 42.2 ps at ss and −22.9 ps at ff (`signoff sim signoff/ferry.toml cp --at cwire=0.30e-15` at each corner). The charges from the offsets grow by about a third at every level and at both signs, as longer PFD pulses on the heavier nets would make them, but the pulse widths at 0.30 fF were not measured. The lock bench at 0.30 fF met every row at all three corners (spe_lock −5.4, −7.7 and −3.1 ps at tt, ss and ff), with the 250 MHz settling run at ff run again at 2 ps after a stop at 2.5 ps.

## lock bench: 200 MHz settling run at ff stops with the steered pump

With the steered pump the lock bench locked at tt and ss, and at ff both check runs and the 250 MHz settling run finished, but the 200 MHz settling run stopped with "timestep too small" at 18.64 ns, naming `xpfd.rst`, so the bench gave no figures at ff (`signoff sim signoff/ferry.toml lock` at each corner). The stop fell in the 2.5 ps step in which fb's edge starts to pull `ad` down to set DN, and a save of every node up to that step showed no node ringing from step to step. The same deck ran to its 190 ns stop with gear integration at 2.5 ps and with the trapezoidal rule at 2 ps, and to 60 ns with the reference source moved by +0.3, −0.3, +0.7, +1.3 or −1.1 ps (scratch runs of the deck that `lock` wrote at ff), so the stop depends on where the edge falls on the step grid rather than on the loop. A behavioural run that stops at 2.5 ps now runs again at 2 ps, and the lock bench then meets every row at ff (−3.1 ps, −67.1 dBc, model error 6.3 %). The saved run also shows `dump` 30 to 35 mV below vctrl while the UP pulse lifts vctrl across the filter resistor, because the buffer cannot follow vctrl within a pulse, so each pulse steps the down sources' drains by that much. The spe_lock figures (−4.9 ps at tt, −7.2 ps at ss) include that charge.

## clkbuf: thin duty margin at ss after the slvt ring

With the slvt ring the `buf` bench gave 4.55 % of duty error at ss and 5.19 % at ss with the wire load doubled to 0.30 fF, against 5 %. Without offsets `clk_p` ran at 49.10 % and `clk_n` at 50.78 % at ss, while the ring's own duty was 50.10 %, so about 1 % of the error was a fixed offset of the buffer and the rest came from the offsets. Scratch copies of the ss deck with the offsets on one stage at a time moved `clk_p` by ±0.87 % (T1 and C1), ±1.34 % (T2, C2 and K2) and ±1.21 % (T3, C3 and K3), so no single stage dominates.

Larger devices throughout (T1 and C1 at 3 fins, T2 and C2 at 9, K2 at 3, T3 and C3 at 32, K3 at 5) gave 4.39 % at ss and 21 µW more power, and T2 and C2 at 8 fins with a 32-fin output stage gave 4.35 % with 2.76 ps of skew. The swing from the offsets fell only from ±3.58 to ±3.54 %, because the bench puts the same 15 mV on every device whatever its size, and the steeper edges at `t1` and `t2` were paid for with a slower edge at `a`.

## clkbuf: slvt n devices in the buffer

With every n device of the two paths and the cross-coupled pairs in slvt at the same fin counts, the swing from the offsets fell to ±3.24 % at ss, because the larger overdrive makes 15 mV a smaller part of it. The n side was then far stronger than the slvt p side, so `clk_p` fell to 46.06 % without offsets and the duty error reached 7.39 % at ss and 4.19 % at tt (scratch runs of the `buf` deck). Each stage would have to be balanced again with more p fins, and this was not done.

## clkbuf: input stage centred at ss

The fixed offset comes from the input inverter. Its rvt n device loses more drive at ss than the slvt p device, so `a` falls late and `clk_p` is high for too short a time. The ratio of this stage has a strong effect, because `a` drives T1, the pass gate and the gates of C2. An lvt n device moved the duty without offsets by +2.3 % at ss, +1.5 % at tt and +1.1 % at ff, which gave duty errors of 5.19, 3.74 and 3.01 % at ss, tt and ff, and a 3-fin rvt n device moved it by +3.9 % at ss, which gave 6.71 % at ss and 4.97 % at tt (scratch runs). Note that the bench puts no offsets on the input inverter, although its ratio moves both outputs by several per cent a fin.

The input n device is now lvt, and T2p and C2n have 7 fins against 6 on T2n and C2p. The wider T2p and C2n take back 1.1 to 1.5 % at every corner, so the net shift of the duty without offsets is +0.8 % at ss, +0.3 % at tt and under 0.1 % at ff. The figures below are from `signoff sim signoff/ferry.toml buf` at each corner, with `--at cwire=0.30e-15` and `--at temp=0` at ss.

| Figure | tt | ss | ff | ss, 0.30 fF | ss, 0 °C |
|---|---|---|---|---|---|
| duty error (%) | 2.54 | 3.65 | 1.98 | 3.96 | 3.90 |
| duty error before (%) | 2.77 | 4.55 | 2.03 | 5.19 | 4.79 |
| skew (ps) | 1.92 | 2.38 | 1.59 | 2.70 | 2.48 |
| skew before (ps) | 1.78 | 2.16 | 1.46 | 2.48 | 2.33 |
| buffer power (µW) | 230.3 | 214.1 | 263.7 | 215.3 | 211.1 |
| delay (ps) | 32.4 | 42.4 | 26.6 | 46.8 | 38.5 |

At 0.30 fF the duty error at tt and ff fell from 3.17 to 2.64 % and from 2.34 to 2.20 %, with 2.21 and 1.80 ps of skew (scratch runs of the deck that `buf` writes, with the wire load changed). The buffer draws about 0.5 µW more at each corner. The `lock` bench at tt (`signoff sim signoff/ferry.toml lock --corner tt`) met every row, with 3.24 mW for the PLL and a clock duty of 49.84 % at 250 MHz and 50.18 % at 200 MHz in the check runs. Its settling runs use the behavioural oscillator without `clkbuf`, so their static phase error and spur do not depend on this change.

## lock bench: 250 MHz settling run at ff stops in the behavioural divider

With the 16 pF filter and the slvt ring, the 250 MHz settling run at ff stopped with "timestep too small" at 134.7 ns at its 2.5 ps step, in the behavioural divider's source (`b.xdiv.bfb`), so the lock bench gave no figures at ff (`signoff sim signoff/ferry.toml lock --corner ff`). The same deck ran to its end at a 1 ps step (scratch run of the saved deck). The settling runs now try 2.5, 2 and 1 ps in turn, and the lock bench then met every row at ff. The divider model's steep tanh edge is the likely cause and was left as it is.

## flow: setup missed at the slow corner by the div4 counter

The first runs of the logic through the kit's flow missed setup at the slow corner: by 0.485 ns with the kit's regular cells and its half-adder map, which built the div4 counter's 14-bit increment as a ripple chain, and by 0.164 ns without the map, where abc built a chain of OR gates (runs by hand with the same constraints). With super-low threshold cells and no adder map the block meets at 360 ps with 27 ps to spare (`signoff sim signoff/ferry.toml flow`). The counter's structure in the RTL sets the block's speed and was not changed.

## driver: a stale error read as the new calibration's

After a failed calibration, ERROR still reads the old error for a few bus cycles after CTRL.run is set again, until the sequencer leaves idle. A driver that took any error at once returned the old range error on the retry at 225 MHz in the reference_too_high case (driver bench). The driver now takes errors 1 to 3 only while STATUS.state reads the fail state.


## pulsed deck: filter started near 0 V, then a pump not yet settled

The first runs of the pulsed deck (scratch runs on the eight-bit pump with its two top code bits tied low) found the operating point by a 100 ns ramp with source stepping, which dropped the `.ic` on vctrl and the C1 node, so the filter started near 1 mV and the charge at −50 ps came out at 0.27 of the nominal current. A 10 ns ramp without source stepping kept the `.ic`, but it left the pump's bias far from settled: at tt, code 34 and 0.35 V, `ibias` rose from 0.06 to 0.32 V over the first 60 ns and the charge at zero error swung by ±0.7 fC a cycle. The operating point is now a 100 ns ramp at 50 ps steps without source stepping (0.2 ns steps reached the same point on the eight-bit pump but failed on the six-bit pump). The deck's reader fails a run whose filter starts more than 5 mV from the asked vctrl, and a run in which a zero-error charge departs from the mean of its neighbours by more than a quarter of the ±5 ps charge.

## model: bandwidth below 9 MHz with Kpd measured in pulses

With the phase detector gain measured in pulses in place of the pump's DC current, the model bench on the first cut of the six-bit switched-source pump missed `ugb` at tt (8.83 MHz at 225 MHz) and at ff (8.43 MHz at 200 MHz), and `pd_gain_ratio` at every corner (`signoff sim signoff/ferry.toml model` at tt, ss and ff, model from schematic block runs). The pump delivers less charge than its nominal current near zero error and much less below zero at −50 ps, and at zero error it leaves +0.10 to +0.37 fC a cycle on the filter, so DN is the weaker side in the reset overlap.

| Kpd over nominal, 200 / 225 / 250 MHz | tt | ss | ff |
|---|---|---|---|
| near zero (±5 ps) | 0.774 / 0.755 / 0.942 | 0.824 / 0.875 / 0.890 | 0.820 / 0.792 / 0.792 |
| 0 to +50 ps | 1.010 / 1.000 / 1.065 | 1.005 / 1.049 / 1.064 | 0.940 / 1.011 / 1.023 |
| −50 to 0 ps | 0.452 / 0.473 / 0.609 | 0.436 / 0.471 / 0.486 | 0.586 / 0.475 / 0.471 |
| unity gain (MHz) | 9.09 / 8.83 / 10.82 | 9.54 / 9.80 / 9.97 | 8.43 / 9.50 / 9.52 |

The fix belongs to the pump cell. The model, the trim and the limits were left as they are.

## cp: switched-source pump with the steered pump's replica amplifier

The first cut of the switched-source pump (six bits, up sources of six pmos_slvt and down sources of eight nmos_lvt in series, one fin a unit) kept the replica amplifier of the steered pump, whose diode loads give its first stage a gain near 1. Under the ±15 mV offsets on its pair, loads and mirrors, dc operating points put `rep` 105 to 125 mV from vctrl at every corner. At the ends of the window one replica source then left saturation and the loop starved the other side: up fell to 0.26 of nominal at vctrl 0.15 V and rose to 2.9 at 0.55 V at tt, and the `cp` bench gave +186 ps at tt (code 31, 0.15 V, offsets weakening up). Its first stage now has 30 kΩ resistor loads (a gain near 3, and no threshold to mismatch) and a 64-fin slvt pair, which hold `rep` within 42 to 61 mV of vctrl under the offsets at tt, ss and ff (dc operating points at code 31). A 16-fin pair left up at 0.02 of nominal at vctrl 0.15 V at ff with the offsets, because the pair's tail had no headroom there. A 50 kΩ load or a smaller compensation capacitor made the replica loop ring.

## cp: replica loop latched with its capacitor on vdd

With Cz from vdd to `vbp`, a run that starts from a transient ramp starts `vbp` at vdd. At vctrl 0.15 V `rep` then fell to 0 V, the amplifier's nmos pair had no tail current left, and the loop stayed there: UP delivered almost no charge, Kpd was 0.50 of nominal and the static phase error +108 ps at tt with no offsets (pulsed run at code 31). Cz now goes to vss, so `vbp` starts low with the up sources on, and the same run gives −11 ps. At the other levels the pulsed deck's 10 ns operating-point ramp also left `vbp` near vdd, and the charge a cycle drifted for 15 cycles while the amplifier slewed it at about 4 mV/ns, so the ramp is now 100 ns.

## cp: down sources above a gm/Id of 10

Eight nmos_lvt in series give the down unit a gm/Id of 12.3 at tt, 11.9 at ss and 10.8 at ff at mid window (unit stack alone, drain at vdd/2). Twelve in series give 9.9, 9.8 and 8.5, but left 0.898 of the mid-window current at 0.15 V at ss before the switches' drop, outside the 10 % of the pump window, so eight were kept. With eight, the down current at 0.15 V is 0.914, 0.938 and 0.900 of code × unit at tt, ss and ff (dc runs of `bias` and `cp` at codes 31, 41 and 63), and a 15 mV offset moves a down source by about 18 %.

## cp: static phase error over the limit with the offsets

With the resistor-loaded amplifier and Cz on vss the `cp` bench gave −74.5 ps at tt, from seed 97 at code 41 and vctrl 0.15 V with the offsets strengthening up (−54.5 ps with the offsets alone). The offsets on the bit sources against the replica sources move up against down by a factor near 2, and the charge of that mismatch over the overlap of UP and DN at the switches sets most of the error. A second buffer stage that ends each pulse fast (12 fins on the ending edge, 4 on the starting edge) shortens the overlap and gives −41.1 ps for the worst offset run at tt; skewing the first stage as well gave −20.6 ps but put Kpd at 1.4 of nominal near zero, because the switches no longer opened fully.

With that buffer the bench gives −57.7 ps at tt, −165.3 ps at ss and −30.2 ps at ff (`signoff sim signoff/ferry.toml cp` at each corner), every worst case at vctrl 0.15 V with the offsets strengthening up; the offsets alone give −44.3, −58.1 and −25.1 ps. At ss, seed 97 at code 41 puts Kpd near zero at 0.27 of nominal. In that run `rep` sat 150 mV above vctrl, because the amplifier's nmos pair has little tail headroom at 0.15 V and 100 °C, and each pulse kicked `vbp` up by 76 mV and `ibias` down by 66 mV through the switched-source nodes, since `ibias` has no capacitor and Rz isolates Cz from `vbp` for the length of a pulse. The same run with the symmetric 8+8 second stage gave −215.5 ps, so the buffer is not the cause. A scratch run with 1 pF on `ibias` and 0.2 pF on `vbp` held the bias lines but gave Kpd 2.7 of nominal and −94.4 ps. Not fixed yet: the amplifier needs an input stage that works with both inputs near 0.15 V at ss (an added pmos pair), and the bias lines need holding against the kicks.

## pfd bench: inverter loads lighter than the pump's gates

The bench loaded each PFD output with one 3-fin inverter, and up and dn also with a 1-fin inverter for the phase-window detector, while the steered pump put the NAND and NOR gates of every bit on all four outputs. With the steered pump on each output (codes 41 and 31 with the top two code bits low), each pump with its own bias, filter and `lockwin`, the shortest UP pulse at tt fell from 29.4 to 20.6 ps and the true-to-complement skew rose from 2.2 to 5.4 ps (scratch run of the loaded deck on the steered pump, tt only). The switched-source pump buffers each input with one inverter of 2 + 2 fins, so its load no longer grows with the number of bits, and the bench now drives every PFD into its own pump, bias, filter and `lockwin`. The deck then took about 6 minutes a corner against 0.3, most of it in the device models of the five pumps and detectors, so its run was cut from 24 to 14 ns. The compares are read in cycles 2 and 3, and `en` is held low for three cycles in place of four. Both lengths gave the same figures on the steered pump.

## pfd bench: no operating point with five pumps at ff

At ff the loaded deck found no operating point. Gmin stepping fails on the pump at every corner, and source stepping, which converged at tt and ss and at ff for any one or two of the five loads, failed with all five. ngspice's transient operating point (`optran`, with and without a supply ramp) stopped at its first step in the first drive inverter, with the kit cell and with an inverter of kit devices alike, and larger fixed gmin and source step counts did not help. The deck now ramps the supply and the code bits from zero over 200 ps and starts the transient without an operating point (`uic`), with both filter capacitors set to mid-rail by `.ic`. The complement outputs then rise with the supply, which moved the skew measure's edge count by one cycle and gave 4000 ps at ff. Edges are now counted from 0.5 ns, and a complement offset of more than 1 ns fails the run.

## cp: bias lines and amplifier gain mended, zero-error charge left negative

Each pump pulse kicked `ibias` down and `vbp` up through the switched-source nodes, and at ss with seed 97 the replica amplifier held `rep` 65 to 72 mV above vctrl over the whole window (dc operating points), because its 30 kΩ loads gave the first stage a gain under 2, too little to divide the second stage's offsets. Both are mended: 0.3 pF from `ibias` to vss, and 45 kΩ loads. In scratch pulsed runs of the worst case before (ss, seed 97, code 41, vctrl 0.15 V, offsets strengthening up), the capacitor alone took the static phase error from −165.3 to −51.2 ps, and with the 45 kΩ loads to −29.1 ps, at −15.1 ps at tt and −10.2 ps at ff. Holding `vbp` as well made things worse: 0.1 pF on `vbp` gave −79.2 ps and Rz cut to 500 Ω −62.5 ps. Degenerating the output mirror with 40 kΩ moved nothing, because its current is only 0.24 µA, and 60 kΩ loads gave the same as 45 kΩ.

The `cp` bench then gave +75.4 ps at ss (seed 41, code 41, vctrl 0.515 V, offsets weakening up) and +54.3 ps at tt (seed 67, code 41, 0.55 V), against the specification's ±50 ps (`signoff sim signoff/ferry.toml cp`, schematic). The worst case has moved to the top of the window, because the charge a cycle at zero error is negative without offsets (the mean of the two offset signs is −0.6 to −0.9 fC at the top at tt and ss), so the offsets weakening up add to it. When a pulse ends, each switched node keeps drawing charge through its source until the source cuts off, and the down side releases more: at the top of the window the up node can fall only to vctrl, 0.15 V below vdd, while the down node rises by the full gate drive. Doubling the up pulse switches moved the mean by only +0.2 fC (scratch runs at tt, code 41, 0.55 V).

On the same cut the phase detector gain came out too high near zero error, where it had been too low: the model bench gave Kpd near zero at 1.221, 1.144 and 1.403 of nominal at 200, 225 and 250 MHz at tt and 1.307 to 1.316 at ss, against 1.02 to 1.13 at ±50 ps, with `ugb` 13.3 to 16.0 MHz at tt and 14.3 to 14.9 MHz at ss (`signoff sim signoff/ferry.toml model`, model from schematic block runs), and the hold bench gave `hold_ugb` up to 17.4 MHz at tt with Kpd ratios up to 1.51 at 100 °C and 0.735 V. The excess near zero is about 8 µA at codes 30 to 43 and fades by ±20 ps, so it does not scale with the code. The slow 4-fin starting edges of the second buffer stages were the cause: with 8 fins on each, a scratch pulsed run at tt, code 31, 0.365 V and 250 MHz gave 1.234, 1.088 and 1.081 in place of 1.403, 1.103 and 1.123. A 0.1 pF `ibias` capacitor gave 1.087 in place of 1.144 at 225 MHz, which alone was not enough. The model bench was not run at ff on this cut.

## cp: faster starting edges cost static phase error

With 8-fin starting edges in both second buffer stages (9fa7ab7), the model bench met `pd_gain_ratio` (1.002 to 1.234 at tt, 1.059 to 1.189 at ss, 0.922 to 1.103 at ff) and `ugb` (12.7 to 14.1, 13.1 to 13.2 and 10.2 to 12.4 MHz), but the longer overlap at the switches made the pump bench worse: +89.4 ps at ss, +64.7 ps at tt and +45.1 ps at ff (seed 67, code 41, top of the window, offsets weakening up), against +75.4, +54.3 and +37.6 ps with 4-fin edges (`signoff sim signoff/ferry.toml cp` and `model`, schematic and model). The offsets alone give +81.1 and +60.4 ps. In scratch runs at tt, code 41, 0.55 V with offsets weakening up, the offsets of the bit and replica sources alone gave −1.77 fC a cycle and those of the amplifier alone −1.10 fC, against about −0.9 fC with no offsets, so the sources' offsets over the overlap set most of the spread. Binary-weighted capacitors on the up switched nodes (0.12 fF a unit) moved the mean charge by +0.8 fC at the top of the window but by +1.3 fC at the bottom, which then failed with the offsets strengthening up (−84.0 ps at ss, code 31, 0.15 V), because the up node swings furthest at the bottom. Not fixed yet: the sources need a lower gm/Id, or the overlap at the switches must shorten without a slow start, and the zero-error charge needs a correction that follows vctrl.

On the same cut the hold bench gave `hold_ugb` 12.0 to 15.9 MHz at tt against the project's 9 to 15 MHz (`signoff sim signoff/ferry.toml hold --corner tt`, model from schematic block runs), where the first cut of the bias lines gave up to 17.4 MHz. Its Kpd ratio near zero reaches 1.385 to 1.398 of nominal at code 30 at 100 °C and 0.735 V, and 1.197 to 1.230 at code 43, so a near-zero excess of about 11 µA that does not follow the code is left at the hot, high-supply end. Not fixed yet.

## lock bench: check run's gain above the window at ff before the ibias capacitor

On the switched-source pump before the capacitor on `ibias` (0e2bd6f), the lock bench at ff (`signoff sim signoff/ferry.toml lock --corner ff`) gave a check-run gain a cycle of 0.435 at 250 MHz against the model's 0.211, a ratio of 2.06 against the window of 0.5 to 2, so `locked` read 0 at ff. The model took Kpd near zero, which the kicks on `ibias` held at about 0.8 of nominal, while the check run's 40 ps start sits where the pump delivered close to its nominal charge. With the capacitor on `ibias` and the faster starting edges, Kpd near zero came up to 1.00 to 1.04 of nominal at ff, and the clean-clone run on c6c7d61 gave ratios of 1.47 and 0.84 at ff and locked at every corner.

## lock bench: model agreement at ss just over 20 %

In the clean-clone run on c6c7d61 the lock bench gave `model_error_pct` of 20.56 % at ss against 20 %, from the all-transistor check run at 250 MHz, whose fitted gain a cycle was 1.82 of the model's. The settling run at the same corner agreed within 3.19 %, and every other comparison within 9.6 %. The step model takes Kpd near zero (±5 ps), and the check run starts 40 ps off lock, so the difference between the pump's charge near zero and at tens of picoseconds reaches the comparison directly. It is not mended, and the row stands in `signoff/pending`.

## lock bench: the check run's first pulses after the release

The 20.56 % above was not a gain error of the loop. The pump leaves about −0.65 fC a cycle at zero error at ss, so the locked loop balances near +27 ps, and the check run's 40 ps start was only 13 ps from lock. Its first pulse after the release put 1.00 fC on the filter against 0.31 fC in the pump's periodic state at that error, and the second 0.33 against 0.12 fC (charges read off C1 and C2 in a 160 ns run of the ss check deck at 250 MHz, schematic), because the switched-source nodes start from the idle state. The fitted gain read that excess as 1.82 of the model's. Both lock runs now release the PFD at the pump's balance, run three cycles there and then step the reference, the model takes Kpd at the balance, and the settling run's static error has the model's tail taken off. The lock bench at ss then gave 7.13 and 8.41 % at 250 and 200 MHz, and the check run's gain fitted with the step model 0.876 and 0.870 (`signoff sim signoff/ferry.toml lock --corner ss`).

## logic bench: two fixes of the div4 timing that undid each other

The testbench took a new div4 half period only at the edge after the one in progress. One change made it take effect at once, and another, made at the same time, made the closed loop write each half period for the edge after next, as the old testbench took it. Together they put every div4 edge a half period off: the logic bench failed 13 of 17 cases and the driver bench 12, mostly with a reference-too-high error at 250 MHz. The testbench went back to its old timing, which the closed loop is written for, and both benches passed.

## lock bench: behavioural divider with the real output stage

The behavioural divider's fb rises in 14.9 ps at 250 MHz against 6.8 ps from the transistor divider at ss, and a settling run with a three times faster tanh edge moved the window's error by about +2.7 ps (runs of the ss settling deck, schematic). Driving fb through the divider's own two output inverters from the behavioural source made the settling runs stop with "timestep too small" at 2.5 and 2 ps at tt and ff in a clean-clone run, so they ran at 1 ps and the lock bench ran far past its share of the CI time. The plain behavioural fb edge was kept, and the difference stays in the static error that the check run's comparison takes from the settling run.

## flow: detailed routing reached the stubborn-tile passes

At 50 % utilisation and a placement density of 0.55 the detailed router left 844, 56, 29, 7 and 7 violations and cleared the last seven only in a stubborn-tile pass, which alone took about 330 s of CPU time and 3.1 GB. The bench took 1042 s of CPU time and 606 s of wall time, 810 s of the CPU time in detailed routing. At 45 % and 0.50 it routes clean in four iterations (837, 45, 19, 0). Detailed routing also reuses the access points that global routing stored, and the flow's stage reports are skipped. The bench then took 630 s of CPU time and 398 s of wall time, 426 s of the CPU time in detailed routing. The placement moved, so the slacks moved too: setup from 29.8 to 30.6 ps at the slow corner and from 176.4 to 177.4 ps at the fast one, hold from 33.5 to 33.9 ps at the slow corner and from 19.7 to 20.0 ps at the fast one. Both runs were sign-off runs of the flow bench at tt on the same shared machine (`signoff sim signoff/ferry.toml flow --corner tt`).

## lock bench: check runs stopped at a 2 ps step on the load inverters

At tt the 250 MHz check run stopped with "timestep too small" at 8.2 ns with a 2 ps step, and the 200 MHz open-loop run at 0.23 ns, so both ran again at 1 ps. ngspice named `refmid`, but an added 1 fF there did not move the stop. The saved nodes of the open-loop run showed the cause: `fbl`, the output of the inverter that loads fb, rang up to 0.74 V under the trapezoidal rule just before the stop, because the three load inverters' outputs carried no capacitance beyond the devices' own. A larger `itl4`, a smaller gmin or a 1 TΩ or 1 GΩ shunt on every node only moved the stop or let one of the two decks through. With the wire capacitance on `fbl`, `div4l` and `div16l` every check and open-loop run at tt finished at 2 ps. At ff, where both open-loop runs had stopped at 2 ps, all four runs finished at 2 ps as well, so the check runs no longer start at 1 ps there (`signoff sim signoff/ferry.toml lock --corner ff`).

The check figures moved, mostly at 250 MHz, where the earlier sign-off run had run the open-loop run at 2 ps and the check run at 1 ps, so the ring ran 4.7 MHz off the target before the release. Now both run at the same step and the ring runs within 0.3 MHz.

| Figure at tt | 250 MHz before | 250 MHz after | 200 MHz before | 200 MHz after |
|---|---|---|---|---|
| Ring off target before release (MHz) | +4.735 | −0.287 | −0.077 | −0.109 |
| First error after the step (ps) | 43.82 | 51.63 | 58.64 | 58.87 |
| Static error of the check run (ps) | −2.9 | 5.6 | 18.2 | 19.7 |
| `check_fit_ratio` | 1.127 | 1.100 | 1.139 | 1.132 |
| `check_gain_ratio` | 0.986 | 1.013 | 0.982 | 0.966 |
| Model against the check run (%) | 2.16 | 1.08 | 5.79 | 6.67 |
| `power_mw` | 2.9239 | 2.9260 | 2.8692 | 2.8705 |
| `clock_duty_pct` | 49.864 | 49.839 | 50.183 | 50.162 |

`model_error_pct` stays 2.51 and 6.78, set by the settling runs, and every other figure is unchanged (`signoff sim signoff/ferry.toml lock --corner tt`, before and after).

## pulsed deck: the 100 ns ramp left the pump's bias short of settled

The 100 ns ramp to the operating point does not settle the replica loop. At tt, code 41, vctrl 0.15 V with the offsets weakening up (`cp` bench), `vbp` ended the ramp 2.9 mV below its DC value, and longer ramps left it 0.9 mV short after 200 ns and 0.3 mV after 400 ns. The ramp also lifts vctrl by about 0.5 mV above the asked level before the schedule starts. The pulsed deck now starts from a DC operating point with vctrl held by a source and the PFD in reset, given to the transient as `.ic` on every node, so that the transient's first iteration converges and no ramp runs. The DC point is found by source stepping at ngspice's default tolerances, with Sparse and then KLU, because each failed on runs where the other converged. A run whose DC point fails ramps as before. In back-to-back runs at tt the `cp` bench fell from 521 to 349 CPU-seconds and the `hold` bench from 784 to 733.

Because the bias no longer settles during the schedule, the charge a cycle at zero error moved by up to 0.04 fC and the static phase errors by up to 2.0 ps (`signoff sim` of the `cp` and `hold` benches at tt, before and after):

| Figure | Ramp | DC point |
|---|---|---|
| spe_ps | 64.675 | 63.580 |
| spe_offsets_ps | 60.398 | 59.325 |
| kpd_ratio_min | 0.8747 | 0.8485 |
| kpd_ratio_max | 1.3682 | 1.3699 |
| hold_margin_mv | 120.19 | 120.19 |
| hold_ugb_mhz | 12.024 to 15.878 | 12.097 to 15.862 |

Kpd moved by less than 1 % in most runs, but by 2.6 % and 3.8 % at vctrl 0.15 V with the offsets weakening up (codes 31 and 41), which sets the new kpd_ratio_min, and by 1.3 % in the `hold` bench (code 30, 0.394 V, 100 °C and 0.665 V). At the bottom of the window Kpd follows the start state closely. The run at code 41 gave 32.56 µA from the 100 ns ramp, 31.99 µA from a 400 ns ramp, 31.97 µA from a 1 µs ramp, 31.74 µA from the DC point at the 1 µs ramp's vctrl (0.1505 V) and 31.31 µA from the DC point at 0.150 V.

In the lock bench the DC start moved the Kpd that the step model takes at the pump's balance by up to 1.2 % (49.41 to 50.01 µA at 250 MHz at ff) and the balance by up to 0.54 ps, so the model's gain a cycle moved by up to 1.2 % and the typical settling runs wait one or two cycles longer. At ff the 200 MHz pulsed runs found no DC point and ramped as before, so their figures did not move. The other figures that moved (`signoff sim signoff/ferry.toml lock` at each corner, clean-clone run on e6021a2 against the DC start):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| model_gain_per_cycle | 0.3082 | 0.3053 | 0.3305 | 0.3305 | 0.2997 | 0.3033 |
| spe_ps | 14.479 | 14.641 | 24.492 | 24.497 | 11.510 | 11.520 |
| settling_ns | 160.00 | 164.00 | 28.00 | 28.00 | 160.00 | 160.00 |
| spur_dbc | −51.56 | −51.31 | −48.23 | −48.23 | −49.85 | −50.61 |
| model_error_pct | 2.51 | 2.95 | 7.20 | 7.25 | 4.60 | 4.04 |
| check_fit_ratio | 1.100 | 1.111 | 1.113 | 1.113 | 1.261 | 1.248 |
| check_gain_ratio | 1.013 | 1.035 | 0.875 | 0.873 | 1.051 | 1.036 |
| model_gain_per_cycle_200mhz | 0.3675 | 0.3638 | 0.3820 | 0.3819 | 0.2798 | 0.2798 |
| spe_200mhz_ps | 19.015 | 19.080 | 25.254 | 25.246 | 9.219 | 9.219 |
| settling_200mhz_ns | 170.00 | 175.00 | 30.00 | 30.00 | 175.00 | 175.00 |
| spur_200mhz_dbc | −50.84 | −50.88 | −49.78 | −49.90 | −40.50 | −40.50 |
| model_error_200mhz_pct | 6.78 | 7.28 | 8.45 | 8.48 | 9.36 | 9.36 |
| check_fit_ratio_200mhz | 1.132 | 1.141 | 1.149 | 1.149 | 1.112 | 1.112 |
| check_gain_ratio_200mhz | 0.966 | 0.978 | 0.868 | 0.868 | 0.859 | 0.859 |

## lock bench: settling runs at a 10 ps step

The settling runs take the behavioural ring and divider with the pump side on transistors, and they took a 2.5 ps step over their whole 130 to 330 ns, although the fastest waveforms they measure are ref and fb at 200 to 250 MHz. At 5, 10 and 20 ps they stopped with "timestep too small" after 19, 9 and 3 ns at tt. The reference drivers' outputs and the load inverter's output carry about 0.15 fF, whose charge lies far under ngspice's charge tolerance of 1e-14 C, so the truncation error check passed over them while they rang under the trapezoidal rule. With a charge tolerance of 1e-17 C and the wire capacitance on `fbl` as in the transistor decks, the typical 250 MHz settling deck ran through at 10 ps in 117 CPU-seconds against 367 at 2.5 ps, with every phase error within 0.46 ps of the 2.5 ps run and the last 16 within 0.05 ps on average (scratch runs of the deck of the clean-clone run). At 1e-16 C, or at a 20 ps step, it still stopped at 23 ns (with the capacitor below). The behavioural runs now try 10, 5, 2.5, 2 and 1 ps in turn. A 1 pF capacitor on the divider's ideal output, which the truncation check could follow through each fb edge, did not let more runs through and stopped one run at ff, so the divider model is unchanged.

Some runs still stop in the behavioural divider's source (`b.xdiv.bfb#branch`) or in the reference driver. In the `signoff sim` runs of the lock bench, both settling runs at ss and the 200 MHz run at tt finished at 10 ps, the 200 MHz run at ff at 5 ps, and the 250 MHz runs at tt and ff at 2.5 ps after stops at 10 and 5 ps. The two settling runs together took 421 CPU-seconds at tt against 647, 99 at ss against 227 and 468 at ff against 602, and the whole bench 1403 CPU-seconds at tt against 1772 and 1667 at ff against 1818 (`signoff sim signoff/ferry.toml lock` at each corner, before and after).

The check runs give the same figures, and the calibration is untouched. The settling runs' figures moved by up to 0.22 ps of static error and 0.2 dB of spur. `check_gain_ratio` fits the check run with the settling run's static error held, and it moves by about 6 % for each picosecond of that error, so it moved by up to 1.3 %. `settling_ns` at tt moved by one reference cycle, its search step:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| spe_ps | 14.641 | 14.613 | 24.497 | 24.559 | 11.520 | 11.738 |
| settling_ns | 164.00 | 168.00 | 28.00 | 28.00 | 160.00 | 160.00 |
| spur_dbc | −51.31 | −51.27 | −48.23 | −48.27 | −50.61 | −50.50 |
| model_error_pct | 2.95 | 2.95 | 7.25 | 7.08 | 4.04 | 4.35 |
| check_gain_ratio | 1.035 | 1.034 | 0.873 | 0.877 | 1.036 | 1.049 |
| spe_200mhz_ps | 19.080 | 19.238 | 25.246 | 25.317 | 9.219 | 9.276 |
| spur_200mhz_dbc | −50.88 | −50.91 | −49.90 | −49.98 | −40.50 | −40.30 |
| model_error_200mhz_pct | 7.28 | 7.10 | 8.48 | 8.31 | 9.36 | 9.24 |
| check_gain_ratio_200mhz | 0.978 | 0.988 | 0.868 | 0.871 | 0.859 | 0.861 |

The runs that still stopped did so at nodes that differ from run to run: the reference driver's `refmid`, the PFD's `rst` and the behavioural divider's source, each with its last step driven down to about 1e-23 s. That is the trapezoidal rule's ringing on the 0.15 fF nodes feeding its own truncation error estimate, not a node that the solver cannot converge. Scratch runs of the 250 MHz deck of the clean-clone run at tt, each at a 10 ps step: a 1 or 3 kΩ output resistance on the behavioural divider stopped at `refmid`, 300 Ω went through; ten times ngspice's iteration limit (`itl4`) stopped at `rst` as before; an absolute current tolerance of 1e-10 A or a voltage tolerance of 1e-5 V went through at tt but stopped at ff, and the first at ss. A truncation error tolerance of 3 in place of ngspice's 7 (`trtol=3`), which only shortens steps, went through at 10 ps in all six settling decks of tt, ss and ff, at 126 to 129 CPU-seconds a deck at tt and ff and 51 to 53 at ss. Its phase errors in the 250 MHz deck at tt lie within 0.04 ps of the same deck at 2.5 ps. The behavioural runs now take `trtol=3` with the same ladder of steps. The lock bench at tt took 1135 CPU-seconds against 1319 in the clean-clone run on ac77249, and 7.2 minutes alone against 15.3, because its 250 MHz settling run no longer waits 10.9 minutes at 2.5 ps. `spe_ps` moved 14.613 to 14.594 ps, `spe_200mhz_ps` 19.238 to 19.222, `settling_ns` 168 to 164, one reference cycle and its search step, `model_error_pct` within 0.12 %, `check_gain_ratio` within 0.002; every other figure was the same (`signoff sim signoff/ferry.toml lock --corner tt`).

## pfd bench: the 1 ps step kept after the loads were added

The deck's 1 ps maximum step dates from the first bench, which stopped at ff with a 2 ps step (pfd bench: time step too small at ff). `tran` was given no maximum step, so ngspice took the 1 ps print step as the largest, and the five loaded PFDs took 14152 time points at tt. With the pumps, filters and wire loads of the present deck, a 2.5 ps maximum step ran through at tt, ss and ff in 5548 time points to a 13.5 ns stop and moved no figure by more than 0.32 ps (`lead_up_ps` 71.19 to 71.51 ps at ff), while a 5 ps step moved `lead_up_ps` by 1.3 ps, `lead_dn_ps` by 1.0 ps and `skew_ps` by 0.37 ps (scratch run of the deck at tt). The deck now runs at 2.5 ps and stops at 13.5 ns, 0.45 ns after the ref edge that ends the last pulse it reads (`signoff sim signoff/ferry.toml pfd` at each corner).

## vco bench: runs stopped short of their edges stopped ngspice

The oscillator deck was cut so that each grid run stopped a period after its seventh edge at the frequency of the slower point run before it, in place of the fixed 2.8 ns. At tt it took the deck from 240 to 145 CPU-seconds with every figure the same. At ss and ff one shortened run ended with "timestep too small" on `vband2#branch` at its own stop time (1.667 ns at ss, 1.584 ns at ff), and the deck's rerun at 0.5 ps then gave the same figures, but signoff voids a deck run on any ngspice error, so the clean-clone run on ffc2146 left the oscillator rows without a value at ss and ff. A stop at an arbitrary time can fall just after an accepted time point, which leaves ngspice a last step under its least step. The cut was undone, and the deck stops every run at 2.8 ns again.

The same cut now ends each run through a `stop when time > …` condition with the deck's full stop as the `tran` end, so ngspice pauses at its first time point past the stop and never takes a last step to meet it. The deck resets the circuit before each condition and deletes the condition after each run, and resets once more after the last held run, because the settle circuit that the deck loads next warned of the paused run's old state. In `signoff sim signoff/ferry.toml vco` at tt, ss and ff every printed figure equals the clean-clone run on ac77249, no run stopped, and the deck took 143, 147 and 130 CPU-seconds alone, against 216, 204 and 228 in that run on a loaded machine and 240 alone at tt before the cut.

The deck of that cut was taken from the commit that first made it, which was older than the line that prints the deck's CPU time, so the clean-clone run on 2e4956b gave no `bench_cpu_s` for the oscillator bench and `tools/benchtime.py` stopped on it, as it must. The rows were not affected. The line is back, and the deck printed 150 CPU-seconds at tt (`signoff sim signoff/ferry.toml vco --corner tt`).

## vco: a ring bias that no resistor sets, first attempts

The fixed starving current of the present ring is a weak-inversion Vgs across a resistor with a supply share through a second resistor, so its level and both compensations follow the resistor against the transistors (Crossings). Each attempt below replaced that fixed branch in a scratch copy of the cell's netlist, with the V-to-I unchanged, and ran the oscillator bench's points for band 7 at the 0.23 tap, band 0 at the 0.77 tap and band 3 at the middle tap at 0 and 100 °C and 0.95, 1 and 1.05 of vdd, at tt, ss, ff and the passive crossings (schematic, scratch runs, not `signoff sim`).

A run of the ring on an ideal total current set the targets first. Band 3 then goes as I^0.95 · vdd^−1.2 and slows 4.4 to 4.6 % from 0 to 100 °C at every corner, so the current must rise about 1.25 % for each 1 % of supply and about 4.8 % from 0 to 100 °C. The V-to-I at the middle tap gives about a quarter of the current with a supply sensitivity (d ln I / d ln vdd) of 0.08 and +19.7 %, so the fixed three quarters need about 1.65 and 0 %.

| Fixed branch | Band 7 at 0.23, band 0 at 0.77 (GHz, tt / ss / ff) | Supply shift (%, tt / ss / ff) | Held drift (%, tt / ss / ff) | Why it fails |
|---|---|---|---|---|
| pMOS with its gate at vss into an nMOS diode, mirrored | 4.54, 11.00 / 3.56, 8.56 / 5.37, 13.60 | −2.86 / −3.94 / −1.76 | 12.0 / 14.0 / 9.3 | the pMOS runs in triode, so the current follows vdd at about 3.2 times, and its mobility takes 13 % of the current from 0 to 100 °C |
| The same with an slvt diode into an lvt mirror, whose ratio rises with heat | 4.66, 11.18 / 3.61, 8.64 / 5.56, 13.89 | −4.05 / −5.32 / −2.80 | 13.6 / 15.9 / 10.5 | a mirror between thresholds multiplies the supply term as well |
| nmos_slvt at its zero-temperature point, the gate at 3/5 of a stack of five identical diodes | 4.65, 11.16 / 3.81, 8.92 / 5.52, 13.82 | −3.71 / −4.99 / −2.58 | 7.6 / 9.5 / 7.0 | a gate referred to vdd gives a supply sensitivity of 2.5 there, against the 1.65 needed |
| nmos_slvt with its gate at vdd | 4.77, 11.23 / 4.06, 9.19 / 5.31, 13.40 | +0.19 / −0.97 / +1.04 | 5.4 / 5.9 / 6.4 | the supply sensitivity fits (1.75), but the current falls 7.3 % from 0 to 100 °C |

Measured alone, every transistor source with its gate referred to vdd lies on one line of supply sensitivity against temperature coefficient: 1.75 and −7.3 % with the gate at vdd, 2.5 and about 0 % at 0.6 of vdd, 3.0 and +6 % at 0.5 of vdd. Degenerating such a source or referring it to a pMOS moves it along the same line or below it. None reaches 1.65 at 0 %, so the fixed branch needs a part that does not follow the supply at all. A degenerated MOS in place of the V-to-I's resistor was also tried: its triode resistance rises at the top of the range, and the gain between the outer taps fell to 0.43 to 0.50 of the inner gain at tt, ss and ff.

With the stack-referred source for the supply term and an ideal current of +4.4 % from 0 to 100 °C for the supply-independent part (27 % of the current), the band range holds at every corner and crossing (band 7 at 0.23 at most 4.86 GHz, band 0 at 0.77 at least 9.70 GHz), and the supply shift stays within ±0.83 %. The held drift is 1.08, 1.46 and 2.08 % at tt, ss and ff and 2.28 and 2.92 % at the two passive crossings, because the V-to-I's share still follows its resistor, and the stack-referred gate sits below the slvt zero-temperature point at ss and above it at ff. A resistorless self-biased reference (a 1:8 weak-inversion pair whose ΔVgs sits across a triode slvt device with its gate on three stacked rvt diodes, stacked pMOS mirrors with slvt self-cascodes) gives that part with a supply sensitivity of 0.05 to 0.10 and +6.3 to +6.5 % at every corner, 0.84 and 1.19 of its tt current at ss and ff (scratch runs of the reference alone on supply ramps). Not built yet. In the cell its start-up, a kick device on the mirror gate driven from the `vr` node, stopped the operating point at tt and ff at 0 °C, and a start-up by the leakage of an slvt device with its gate at vss gave an operating point at every corner but had not started the reference 1.5 µs after a supply ramp. The plan, the review of it, and what is left are in the Design review page (E7).

With the resistorless reference in place of the ideal current, started by the leakage of a 4-fin slvt device with its gate at vss (the start-up that leaves the operating point well posed), every point of the same set ran at every corner and crossing (scratch runs, schematic):

| Case | Band 7 at 0.23 (GHz) | Band 0 at 0.77 (GHz) | Supply shift (%) | Held drift (%) | Band 3 from 0 to 100 °C (%) |
|---|---|---|---|---|---|
| tt | 4.60 | 11.11 | +0.42 | 1.06 | +0.4 |
| ss | 4.11 | 9.35 | −0.94 | 2.22 | +1.3 |
| ff | 5.10 | 13.26 | +0.92 | 1.82 | −0.4 |
| ss, 0 °C | 4.02 | 9.51 | −0.94 | 2.22 | +1.3 |
| ff, 100 °C, 0.665 V | 5.05 | 12.45 | +0.61 | 2.01 | +1.3 |
| ss, fast passives | 4.22 | 11.27 | −0.55 | 2.87 | +2.2 |
| ff, slow passives | 5.01 | 10.98 | +0.42 | 2.02 | −1.5 |

The band range and the supply shift now hold everywhere, but the temperature coefficient still spreads by 3.7 points between the two passive crossings, because the V-to-I's share of the current, with its +19.7 %, follows its 630 Ω resistor, and by 1.7 points between ss and ff, because the supply part's gate sits below the slvt zero-temperature point at ss and above it at ff. No single trim of the reference's coefficient brings every case under 2 %. The V-to-I must itself stop carrying most of the ring's temperature coefficient before the crossings can hold: for example a V-to-I whose input is level-shifted by a pMOS follower, whose fall of Vsg with heat offsets that of the input's Vgs and lifts the input clear of its threshold at the 0.23 tap, if the follower's current source keeps its headroom at the 0.77 tap (0.566 V at ff), which a first estimate does not show.
