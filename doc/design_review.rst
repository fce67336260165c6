Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification and the plan. They worked concrete cases through it at the
worst corner and reported only the faults that they could show. Each finding
below changed the plan before design started, and no limit was eased. The last
column names the run or test that covers the finding now, or says plainly
where it will stand while that part is not built.

A second review of the plan added the cases S1 to S3, again by reading alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss (0.665 V) and 1.5 GHz/V the loop needs Icp·R1 = 1.74 V, which a
       7-bit pump with a 1.34 µA unit cannot give: calibration asks for code
       133 to 137 of 127 and never locks.
     - Serious
     - An 8-bit pump with a 0.9 µA unit (codes 31 to 203 in use, 20 % headroom),
       saturating, with the gain error raised only 20 % above full scale.
     - The ``cp`` bench runs code 255 across the pump window at each corner
       (``i255_up_ua``, ``i255_dn_ua``), and the logic-bench case
       ``lowest_gain_ss``.
   * - R2
     - Three binary search steps only bracket the target, so a third of the
       targets end up outside the pump window (ss, 250 MHz, 8.00 GHz needs
       0.60 V in the kept band).
     - Serious
     - The final band and its neighbour across the target are counted on div4
       and the nearer is kept.
     - The logic-bench cases ``midpoint_fast_side`` and
       ``midpoint_slow_side``.
   * - R3
     - At ff and 200 MHz the slowest band counts 80.6 against 64 at the middle
       tap and flags a reference too low, though it reaches 6.4 GHz at 0.183 V.
     - Serious
     - Five taps, outer ones at 0.23 and 0.77 of vdd; the range error is raised
       only from the outer tap; the band-range rows are measured at those taps.
     - The ``vco`` bench measures ``f_low_ghz`` and ``f_high_ghz`` at the 0.23
       and 0.77 taps at each corner, and the logic-bench cases ``ff_200mhz``,
       ``reference_too_low`` and ``reference_too_high``.
   * - R4
     - A frequency-only lock detector accepts a loop pinned 0.5 % off
       frequency, which slips a cycle every microsecond.
     - Serious
     - A running fb minus reference count and a phase-window cell
       (``lockwin``); lock after 128 clean cycles.
     - The logic-bench cases ``offset_half_percent`` and ``pump_stuck``, and
       the ``lockwin`` bench (rows ``lockwin_window`` and ``lockwin_legal``).
   * - R5
     - A register block on the reference clock hangs the driver when the
       reference is missing and leaves locked set when it stops.
     - Serious
     - Registers on the bus clock, and a reference monitor that sets error 4
       and clears locked.
     - The logic-bench cases ``no_reference_before_start``,
       ``no_reference_while_locked`` and ``no_reference_opens_loop``, and the
       driver-bench case ``no_reference_at_start``.
   * - R6
     - On relock the old pump code fights the preset and the new code comes out
       33 % high.
     - Serious
     - The PFD is held in reset (``en`` low) and the pump code is zero while a
       preset is on.
     - The ``pfd`` bench counts UP and DN pulses with ``en`` low
       (``en_low_pulses``), the logic-bench case ``relock_code``, and the
       check of the preset state in every logic-bench case.
   * - R7
     - A 128-cycle gain count at ss is too coarse, and the trim budget was
       summed in rms.
     - Minor
     - 192-cycle windows and a linear budget per corner.
     - The ``model`` bench trims the pump code from the gain between the
       inner taps, as the logic will, and gives the unity-gain bandwidth
       and phase margin of the sampled loop at the locked point for 200,
       225 and 250 MHz at each corner (``ugb``, ``phase_margin``), with the
       logic's integer trim (``model/trim.py``, ``tests/test_trim.py``). The
       logic counts 192 cycles (logic bench).
   * - R8
     - The lock run's time was estimated at the largest step; at 1 ps it is
       24 to 49 minutes a corner.
     - Minor
     - Measure the rate once at typical and choose a single or split run.
     - The lock bench prints ``settle_cpu_s`` and ``check_cpu_s``; the
       figures of the typical run are in the README, and the run is split.
   * - R9
     - A 100 ps phase step is small against the frequency transient that a
       few millivolts of preset error add.
     - Minor
     - A 300 ps step, and the comparison fits the initial frequency error.
     - The lock bench applies a 300 ps step. The comparison with the model is
       not built yet (pending, ``model_agreement``).
   * - R10
     - A fixed 8.8 GHz divider limit lies below what the ring reaches during
       calibration at ff.
     - Minor
     - The divider is held 10 % beyond the ring's own range at each corner.
     - The ``div`` bench (``divider_top`` and ``divider_bottom``).
   * - S1
     - Slow silicon locks at 8.0 GHz near the top of the pump window at
       0.70 V. When the supply then falls to 0.665 V, only about 23 mV of
       vctrl is left, which corrects about 0.4 % of frequency, while an
       unregulated ring slows by several percent. Lock is lost inside the
       specified operating range, and every row calibrates at one fixed
       supply, so none sees it.
     - Serious
     - The ring's bias is compensated against the supply (a PMOS from vdd
       takes current out of the bias diode, so the ring current rises as
       vdd falls), and the frequency change of a held band for a 5 %
       supply drop is a row of the project's own configuration
       (``supply_drift``, within 1 %). The ring was later redrawn with
       single-device inverters and a resistor-fed compensation branch.
       Temperature is not yet covered.
     - The ``vco`` bench (``supply_shift_pct``) and the ``supply_drift``
       row for the supply. The drift over temperature and supply together
       is held by the ``hold`` bench (rows ``hold_margin`` and
       ``hold_ugb``).
   * - S2
     - The lock detector's running count is never cleared, so it is far
       from zero when the loop closes after calibration. In lock the
       reference samples the fb count just as it changes, so the difference
       alternates between 0 and −1 and 128 clean cycles never come.
     - Serious
     - Both counts start from zero when the PFD is released, and the fb
       count is read on the reference's falling edge, half a cycle from the
       fb edges.
     - The logic-bench case ``counts_from_release``, and the logic fault
       ``lock_difference_kept``, which the logic bench catches.
   * - S3
     - Spur and static phase error are measured only with a 250 MHz
       reference. At 200 MHz, 6.4 GHz locks near the bottom of the pump
       window at ff, where the pump currents match worst, and the longer
       period raises the leakage error by 25 % and its spur by about 4 dB.
     - Minor
     - A 200 MHz transistor lock run at each corner, reporting the worse
       spur and the static phase error of larger magnitude of the two.
     - The ``lock`` bench runs a 200 MHz reference beside the 250 MHz one at
       each corner, and the project rows ``lock_200mhz``, ``spur_200mhz`` and
       ``spe_200mhz`` hold it to the limits of the 250 MHz rows.

The first loop was then reviewed on its netlists and benches, with short
block simulations at single corners, and the plan as changed was read again
by arithmetic alone (items D1 to W6). The ``Covered by`` column names the
run or test that covers each item now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At tt, band 3 at the middle tap runs 7.316 GHz at 0 °C and 6.568 GHz
       at 100 °C (−10.2 %), so a band calibrated cold leaves the pump window
       hot, and a 5 % supply drop moves it +1.48 % at 100 °C.
     - Serious
     - The ring was redrawn. A fixed starving current from a weak-inversion
       reference, whose fall with heat cancels the rise of a degenerated V-to-I
       from vctrl, with a share of the supply through a resistor that cancels
       the supply shift. A fixed MOS load on each ring node and 50-fin bank
       steps keep the fastest band under the divider's range, and the overlap
       is 69 to 71 %. The outer-tap gain is 0.82 to 0.86 of the trimmed gain.
     - The ``hold`` bench (rows ``hold_margin`` and ``hold_ugb``) and the
       ``vco`` bench (``supply_drift`` at 0 and 100 °C, ``outer_gain`` and
       ``held_band_drift``, which is 2.11 % at tt and 2.25 % at ff against its
       2 %, and stays pending).
   * - D2
     - The ring's p-side bias node carries 47 nV/√Hz white, 235 nV/√Hz
       referred to vctrl against 12.9 nV/√Hz for R1, which alone sets about
       6.5 to 10 ps rms of jitter.
     - Serious
     - The redrawn ring is starved lightly by a fixed current that carries
       most of the stage current, with the whole bias chain five times wider
       and double-length diodes. The fixed current's gate is RC-filtered, and
       its resistor is shorted through a transmission gate while ``settle`` is
       high. The filter then settles to 0.2 % in 444 ns at tt, 849 ns at ss
       and 192 ns at ff (bias-only scratch runs), so the sequencer holds
       ``settle`` for 224 reference cycles. The time-stepped model takes the
       filter's pole and its shorted time constant from the ``vco`` bench's
       settle circuit at each corner. Both are small-signal values at the
       settled point, seen from the fixed current's source (shorted 32.7 ns at
       tt, 62.0 ns at ss and 14.5 ns at ff). That is about half the time
       constant that those start-up runs imply, their time to 0.2 % over 6.2.
     - The ``model`` bench prints ``bias_noise_nv`` at each corner and the
       ``jitter`` row.
   * - D3
     - The PFD's 4-fin outputs drive about 102 fins of pump gating, so UP and
       DN arrive as runt pulses, UP is 13.3 ps wide at ff, and the DN switch
       stays on 10 to 14 ps longer than UP. A release of ``en`` between a
       reference edge and its fb edge gave a 3.5 ns DN pulse.
     - Serious
     - Not released. Tapered, depth-matched PFD outputs and a pfd bench loaded
       with the ``cp`` cell, released on a falling reference edge, met
       ``pfd_pulse`` at every corner. With its unloaded dummy inverters mended,
       the repaired pump locked at tt and ss, but the lock bench's settling run
       at ff still stops at 11.03 ns, so the present PFD and pump stay (see the
       design failures). The lock runs release the PFD on the reference's
       falling edge.
     - Pending ``pump_repair``; the ``pfd`` bench still loads 8 fins.
   * - D4
     - The pump's static phase error is +42.8 ps at tt and +58.5 ps at ss,
       from sources in weak inversion (gm/Id about 15 V⁻¹) and unequal
       switch-off charge of the switched source nodes.
     - Serious
     - Not released. Sources of three devices in series, matched switch fins
       and a two-pair replica amplifier gave −34.5 ps at tt, −57.7 ps at ss and
       +28.7 ps at ff in the ``cp`` bench, with the lock bench stopping as for
       D3.
     - The ``cp`` bench (row ``spe_pump``, missed at ss and not measured at ff
       on the present pump); pending ``pump_repair``.
   * - D5
     - With 15 mV on the ring's starving devices, the ring into ``clkbuf`` at
       ss gives −7.67 % duty at ``clk_p``; the buf bench drove a 50 % source.
     - Serious
     - The p and n starving currents come from one chain of mirrors, and the
       ring's output blends its first and last nodes, whose duty errors under
       the offsets have opposite signs, so they cancel.
     - The ``buf`` bench drives ``clkbuf`` from the ring at the band and tap
       nearest 8.0 GHz, with ±15 mV on the ring's starving devices and the
       buffer's pairs (rows ``buffer_duty`` and ``buffer_skew``).
   * - L1
     - The check run's sign test read vctrl once (±0.004 mV, noise), and its
       count test passes a ÷31, a ÷33 and an open loop 5.5 % off.
     - Serious
     - The check run starts 40 ps off lock, and each cycle's change of the fb
       edge is fitted against the earlier phase errors, weighted by the
       filter's sharing of each pump pulse between C2 and C1. The fitted gain a
       cycle must lie within 0.5 to 2 of the model's Icp·R1·Kvco/(N·fref), with
       one fb edge a reference edge and 32 clock edges an fb period over all
       ten cycles (``measure.lock_check``).
     - ``tests/test_lock_check.py``, with edge lists of a locked loop, a ÷31, a
       ÷33, an open loop and a reversed ring gain, where only the first passes;
       the lock benches' ``check_gain_ratio``.
   * - L2
     - At ff both lock benches stop in the behavioural alignment run with
       "timestep too small", so nothing is measured there.
     - Serious
     - The settling deck starts from a DC operating point at full supply with
       the filter at the locked vctrl and the ring model's phase at zero, so
       the fb edges fall at known times and the alignment run is gone. A 5 ps
       behavioural step stopped at ``b.xdiv.bfb`` at tt, so the step stays at
       2.5 ps.
     - The ``lock`` bench at ff, at both references.
   * - L3
     - The check run's trim used the inner-tap secant gain, so ss started
       0.33 % fast.
     - Minor
     - The check run is trimmed with the local gain at the locked point, and
       starts at full supply with the pump side at its operating point and each
       divider stage in one static state, so one open-loop run suffices.
     - The lock benches print the open loop's frequency before release.
   * - L4
     - CI took 86 of its 120 minutes, the lock benches about an hour a corner.
     - Serious
     - The settle time comes from the step model at the corner
       (``model/step.py``), one middle-tap run serves both the band choice and
       the curve, and the check run runs beside the settling run. Each run's
       CPU and wall minutes are printed, and the README gives each bench's
       minutes from the clean-clone run.
     - The clean-clone run of ``.ci/run`` (minutes in the README).
   * - M1
     - The model took the pump current as code × 0.9 µA / rfac and constant
       R1, C1 and C2; at ff the top bandwidth moves from 14.32 to about
       14.97 MHz.
     - Minor
     - The phase detector gain is measured in pulses through the ``pfd``,
       ``cp``, ``bias``, ``lf`` and ``lockwin`` cells at the code and the
       locked vctrl (``ferry/pulsed.py``), R1, C1 and C2 are read from the
       filter's netlist, and the code comes from the logic's integer trim
       (``model/trim.py``), in the model, hold and lock benches.
     - The ``model`` bench (rows ``ugb``, ``phase_margin`` and
       ``pd_gain_ratio``), ``tests/test_pulsed.py``, ``tests/test_loop.py``
       and ``tests/test_trim.py``.
   * - T1
     - Code faults the tests let through: a worst-pick tested in one order, a
       mismatch without its absolute value, a lock band doubled, a power
       window ignored, NaN input giving 0.0 ps of settling, −14.1 dBc of spur
       and pump code 1.
     - Minor
     - A test for each, and NaN or infinite input now raises.
     - ``tests/test_cpmeasure.py``, ``tests/test_measure.py`` and
       ``tests/test_loop.py``.
   * - P1
     - Holding an off source's node at its on voltage would leave it
       conducting.
     - Serious
     - The switched nodes' charge is matched instead (D4).
     - The ``cp`` bench (row ``spe_pump``, missed at ss and not measured at ff
       on the present pump); pending ``pump_repair``.
   * - P2
     - Drift takes the loop to the outer taps, where a loop held at the 0.77
       tap runs near 7 MHz.
     - Serious
     - Drift of a held band at most 2 %, outer-tap gain at least 80 % of the
       trimmed gain, overlap at least 40 %, and rows for the held point.
     - The ``hold`` bench (missed on the present ring); pending
       ``ring_repair``.
   * - P3
     - A filtered ring bias settles in about 1 µs, too slowly for the band
       search.
     - Serious
     - The filter resistor is shorted by ``settle`` until the search starts,
       and the time-stepped model includes the bias settling.
     - The time-stepped model's bias settling and the ``settle`` check in every
       logic-bench case; the ring's filter itself is pending (``ring_repair``).
   * - P4
     - An 80 ps window on each pulse flags a legal static phase error at ff.
     - Serious
     - ``lockwin`` compares the widths of UP and DN, with a window of at
       least 65 ps at ff.
     - The ``lockwin`` bench (rows ``lockwin_window`` and ``lockwin_legal``),
       and the cell in the top level of both check runs of the ``lock`` bench
       (rows ``window_quiet`` and ``window_quiet_200mhz``: ``pe`` stays low
       after the release from 40 ps off lock).
   * - P5
     - The check run's first criterion measured the pump, not the loop.
     - Serious
     - See L1.
     - ``tests/test_lock_check.py``, with edge lists of a locked loop, a ÷31, a
       ÷33, an open loop and a reversed ring gain, where only the first passes;
       the lock benches' ``check_gain_ratio``.
   * - W1
     - A spur read from the settling run's fb edges is blind to a reference
       ripple (−142.7 dBc for 0 ps and for 50 ps).
     - Serious
     - The spur is read from the ring model's phase node in the settling run's
       settled window (``measure.phase_spur_dbc``), and the static phase error
       from the same window.
     - ``tests/test_measure.py`` with a known modulation; the ``spur`` and
       ``spur_200mhz`` rows.
   * - W2
     - Twenty minutes a corner cannot hold the ten transistor cycles and the
       settling at ss.
     - Minor
     - Thirty minutes a corner, with the check run beside the settling run.
     - The clean-clone run of ``.ci/run`` (minutes in the README).
   * - W3
     - The ff stop is in the alignment run, with the PFD in reset.
     - Minor
     - The settling deck starts from a DC point, so the alignment run is
       dropped (L2).
     - The ``lock`` bench at ff, at both references.
   * - W4
     - The lock bench, the model, the logic and the ring's filter short share
       interfaces.
     - Minor
     - The interfaces were fixed first: the ring's ``settle`` port, the band
       curve file and the integer trim in ``model/trim.py``.
     - ``tests/test_trim.py``; the logic bench drives ``settle``.
   * - W5
     - A release on the reference's rising edge repeats the 3.5 ns
       wrong-sign pulse.
     - Serious
     - The PFD is released on the reference's falling edge in the logic, the
       pfd bench and every lock run.
     - The logic bench checks the release in every case, and the lock benches
       release on the falling edge.
   * - W6
     - The settling run cannot check the model's ring gain.
     - Minor
     - The model is compared also with the all-transistor check run.
     - The lock benches' ``model_error_pct``, the larger of the two
       comparisons.

The design as it stood at its first sign-off was reviewed on its netlists,
benches and measurement code, with short decks and logic cases of the
reviewers' own at single corners (items E1 to E12). The rows below are the
items answered so far. E7 is not built yet, nor is the supply step of E8.
The figures of E1, E2, E5 and E6 come from the clean-clone run of ``.ci/run``
on 9644e75, those of E3 and E4 from ``signoff sim`` runs of the lock bench at
each corner, and the cases of E8 to E12 from the logic and driver benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The ``pfd`` bench loaded each output with a 3-fin inverter, while
       ``up`` drove 102 fins of pump gating and ``lockwin``. With two real
       pumps at code 255 the pulse at ff was 9.67 ps against 15 ps, with 6.6
       to 11.3 ps of true-to-complement skew.
     - Serious
     - The pump has a two-inverter buffer in front of each switch bank and
       dummy inverters on ``up`` and ``dnb``, so every PFD output sees 2+2
       fins at any code. The ``pfd`` bench drives a real ``cp``, ``bias``,
       ``lf`` and ``lockwin`` with the wire load from every PFD, at codes 31
       and 41 with offsets shortening UP and at 41 shortening DN.
     - The ``pfd`` bench (row ``pfd_pulse``, and ``skew_ps``): 29.6, 40.0 and 23.6 ps at tt, ss and ff with 1.2, 1.9 and 1.1 ps of skew.
   * - E2
     - The PFD and pump delivered 0.78 of Icp·40 ps at ff, 200 MHz and the
       locked point, which put the bandwidth near 7.9 MHz, while the model
       took the DC current and gave 9.97 MHz.
     - Serious
     - Kpd is measured in pulses through the real PFD, pump, bias, filter,
       ``lockwin`` and the ring's gate load at each locked code and vctrl
       (``ferry/pulsed.py``), at ±2 to ±50 ps, and the model, hold and lock
       benches take Kpd near zero in place of any DC current. A project row
       holds Kpd near zero and at ±50 ps each way to 0.8 to 1.25 of the
       nominal code × unit current.
     - ``tests/test_pulsed.py``; the ``model`` bench (rows ``pd_gain_ratio``,
       ``ugb``, ``phase_margin``, ``jitter``, ``lock_time``), the ``hold``
       bench (``hold_ugb``) and the ``lock`` bench's step model: the ratio lies in 1.00 to 1.23 at tt, 1.06 to 1.19 at ss and 0.92 to
       1.10 at ff, the bandwidth in 10.2 to 14.1 MHz; ``hold_ugb`` is open
       (15.9 MHz at tt).
   * - E3
     - The model agreement could not fail: the initial phase and frequency
       error were fitted freely, the settling run's ring carried the model's
       own gain, and no row held the 200 MHz figure. A loop with 0.54 or 0.25
       of the model's gain scored 4 to 15 %.
     - Serious
     - The model starts from each run's first error and its ring's frequency
       before the release, and settles to the settling run's static error,
       so nothing is fitted. The check run steps the reference 40 ps from the
       pump's balance after three cycles there, because the pump's first
       pulses after a release carry up to three times its periodic charge,
       and the model takes Kpd at that balance. The check run's gain a cycle,
       fitted with the step model from the same starting point, must lie
       within 0.8 to 1.2 of the model's at both references.
     - ``tests/test_step.py`` (0.54 and 0.25 of the gain score over 20 %, the
       model's own response under 5 %); the ``lock`` bench's rows
       ``model_agreement``, ``model_agreement_200mhz``, ``check_gain`` and
       ``check_gain_200mhz``.
   * - E4
     - The settling run's window opened on the loop's slow tail, 44 ns after
       the step at ss, where the model was still −11.6 ps off zero, so
       ``spe_lock`` was mostly the tail.
     - Serious
     - The static error is the window's mean less the model's own error over
       the same cycles, solved together with the static error that the model
       settles to (``step.settled_error``).
     - ``tests/test_step.py``; the ``lock`` bench's ``spe_ps``, which at ss
       moved from 12.7 ps over the window to 24.5 ps with the tail taken off,
       against 27.2 ps where the pump's pulsed charge balances (``signoff
       sim`` run of the lock bench at ss, schematic).
   * - E5
     - The pump was a current-steering pump written by a script, not the
       switched-source pump that the specification names, and no record
       said so.
     - Serious
     - ``cp`` is a six-bit binary-weighted switched-source pump with replica
       bias, drawn by hand: each bit runs from the rail through a static
       code switch and a pulse switch to its source. Its full scale of 63
       units follows the codes that the trim uses (31 to 41 at the three
       corners), and the logic's trim saturates there. The script is gone.
     - ``cells/cp.sch``; the ``cp`` bench (row ``spe_pump``, open) and the
       logic and driver benches with the six-bit trim.
   * - E6
     - The pump bench left matched pairs without offsets and held vctrl
       with an ideal source.
     - Serious
     - Every matched pair of the pump, its replica amplifier, its buffers
       and the PFD carries ±15 mV in the direction that hurts, with eight
       mismatch seeds, and the pump drives the real filter preset to each end
       of the pump window with the ring's V-to-I gate as its load.
     - The ``cp`` bench (row ``spe_pump``): +64.7, +89.4 and +45.1 ps at tt, ss and ff,
       so the row is open after three recorded cuts.
   * - E7
     - The ring's fixed current and its temperature and supply compensation
       are a ratio of resistor and transistor currents. With ff transistors
       and the passives of ss the fastest band reaches 7.959 GHz against
       8.0 GHz, and with ss transistors and fast passives the slowest band
       reaches down only to 6.285 GHz; the supply drift is +1.91 and
       −2.93 % and the held band's drift 5.43 and 6.33 %.
     - Serious
     - Not built yet. Four fixed branches that no resistor sets were run
       and failed, and a fifth, a stack-referred supply source beside a
       resistorless reference, holds the band range and the supply drift
       at every corner and crossing in scratch runs but not yet the held
       drift (Design failures, vco: a ring bias that no resistor sets,
       first attempts). Its plan was reviewed (the B rows below).
     - ``make crossings`` (the Crossings page) and the pending rows
       ``crossing_band_high``, ``crossing_ring_drift`` and
       ``crossing_outer_gain``.
   * - E8
     - A supply step while locked moves the ring by several per cent before
       the bias filter follows, and ``pe`` for 16 cycles dropped the loop: a
       1.1 % frequency step already held ``pe`` for 20 cycles at tt.
     - Serious
     - The lock detector drops the loop at once on a slip of two cycles, and
       once locked on ``pe`` in 128 consecutive cycles, about 4/ωz of the
       filter, so the loop rides out a step that it can follow. The supply
       term's path to the ring is not changed yet: the planned bias splits
       the filter capacitor of its supply-referred gate in the divider's own
       ratio between vdd and vss, so that a step reaches that gate at once.
     - The logic-bench cases ``reference_step_one_percent``,
       ``ring_step_five_percent`` (5 % on the ring, the shift of a 5 %
       supply step at tt) and ``slip_flagged_at_once``. The supply step bench
       on the ring itself is not built yet.
   * - E9
     - A band-search window across the div16 counter's wrap read about 12300,
       and the search kept band 3 at ss and 250 MHz.
     - Serious
     - Each window count is taken in its own counter's width (12 bits for
       div16, 14 for div4).
     - The logic-bench case ``window_across_wrap``: the counters are preset
       short of their wrap before every window, and the band and code come
       out as in the calibration that crosses no wrap.
   * - E10
     - With the reference stopped, ``locked``, ``pfd_en`` and the pump code
       stayed on, and only STATUS showed the loss.
     - Serious
     - The bus-side monitor's no-reference flag resets the sequencer and the
       lock detector asynchronously, released through a reset synchroniser on
       the reference clock. REFTIMEOUT resets to 16 bus cycles.
     - The logic-bench case ``no_reference_opens_loop``, which times
       ``pfd_en``, ``code`` and ``locked`` against the last reference edge
       (limit REFTIMEOUT plus two bus cycles).
   * - E11
     - ``ferry_service`` restarted calibration whenever STATUS.lost was set,
       even when the logic had already relocked, which stopped the clock for
       another 4.85 µs.
     - Serious
     - With STATUS.locked and STATUS.lost both set, ``ferry_service`` clears
       lost and returns ``FERRY_RELOCKED`` without a restart.
     - The driver-bench case ``service_after_relock`` and
       ``tests/test_driver.py``.
   * - E12
     - Minor items: the old KCAL kept on a relock after a reference change,
       a driver poll budget counted in reads, a restart of a calibration that
       reset had already started, STATUS fields crossing to the bus bit by
       bit, and the time-stepped model's held vctrl and typed constants.
     - Minor
     - STATUS, ERROR, BAND, PUMP and GAIN cross to the bus as one word
       through a request and acknowledge handshake. ``ferry_relock`` takes
       the new reference and writes its KCAL with run clear. Every driver
       wait has a budget in microseconds from the platform's
       ``ferry_time_us``, and the driver writes REFTIMEOUT as
       ceil(32 · bus / reference) for the bus that it is told. A calibration
       that reset started with the right KCAL is kept. The time-stepped model
       integrates the ring's phase while vctrl relaxes through R1 and places
       each div4 edge at that phase, and it reads the bias pole, the shorted
       bias time constant and each tap's preset resistance from the band
       curve file, which the ``vco`` bench's settle circuit measures at each
       corner.
     - The logic bench, whose every case reads STATUS through the
       handshake. The driver-bench cases ``relock_new_reference`` (ff, 250
       to 200 MHz and back, band and code as a fresh bring-up),
       ``clean_tt_200mhz_fast_bus``, ``lock_budget_fast_bus`` and
       ``late_start_fast_bus`` (a bus six times faster), and the six
       ``clean_*`` cases, which fail on a lock later than 6 µs after the
       bring-up call at each corner and reference, or on a second
       calibration start at 200 MHz. ``tests/test_timestep_step.py`` holds
       the time-stepped model's phase step response to the sampled model's
       at each corner.

The plan of the ring's new bias (E7 and E8) was reviewed before it was built,
by one reviewer who had no part in it and got only the specification and the
plan: a fixed current made of a supply part, an nmos_slvt whose gate sits at
the 3/5 tap of five identical diodes across vdd behind a filter whose
capacitor is split 3:2 between vdd and vss, and a resistorless self-biased
reference copied 27 times through its own filter, beside the unchanged V-to-I.
The reviewer worked start-up, the supply step and the crossings through
scratch simulations of the planned cell (30 ngspice runs). The bias is not
built, so no row covers these items yet; each fix below is part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With ``en`` rising after the supply, the supply part's gate charges
       its 6 pF from a stack of 2-fin diodes. When ``settle`` falls after
       1.09 µs its current is 3.6 % low at tt and 100 °C, 16 % at 25 °C,
       24 % at 0 °C, and 130 µA against 342 µA at ss and 0 °C with slow
       passives, so the band search would run on a ring 7.5 to 28 % slow
       that then drifts with the filter's 6 to 11 µs.
     - Serious
     - Precharge the gate from a low-impedance copy of the 0.6 vdd tap while
       ``settle`` is high, and run the stack at about ten times the current.
     - Not built. A start-up bench that reads the supply part within 0.5 %
       when ``settle`` falls, at ss and 0 °C with slow passives, comes with
       the bias.
   * - B2
     - The planned cell has no operating point at 0 °C in most cases (22 of
       30 at tt, 28 of 30 at ss, 27 of 30 at ff), and the divider alone and
       the reference alone fail theirs at tt and 0 and 25 °C, so the cold
       corner and cold crossing benches cannot run. The stack nodes float
       while ``en`` is low.
     - Serious
     - Tie each stack node to a rail while ``en`` is low, raise the stack
       current, and give the reference a start-up that leaves the operating
       point well posed (a leakage start-up converged but had not started
       the reference 1.5 µs after a supply ramp).
     - Not built (Design failures, vco: a ring bias that no resistor sets,
       first attempts).
   * - B3
     - The 27-times copy of the reference runs in weak inversion, so ±15 mV
       on it moves the reference part's rise from 0 to 100 °C from +6.2 % to
       +0.9 % or +13.4 %, and the held band's drift at tt to about 2.4 %
       against 2 %.
     - Serious
     - Make the copy in strong inversion, or in two degenerated stages, or
       give the reference a smaller share.
     - Not built. The ``vco`` bench's held drift with the offsets on that
       copy, in the direction that hurts, comes with the bias.
   * - B4
     - The plan's table of expected figures assumed an ideal reference. With
       the real one at ss, band 0 at the 0.77 tap reaches 9.34 GHz and band
       7 at the 0.23 tap 4.10 GHz, not 9.70 and 4.36 GHz.
     - Minor
     - Recompute the table once B2 is mended.
     - Not built.

The reviewer found nothing in the supply step (5 % in 10 ns with ``settle``
low moved band 3 by −0.50 % at tt and −0.88 % at ff with fast passives,
monotonic, with the supply part's gate following exactly 0.600 of the step),
in the filters' leakage, in the reference's supply sensitivity (0.08), or in
the band range with the real reference at tt and ss. It did not check the
reference's own start-up in a transient, the other crossings with the real
reference, mismatch in the reference core, or noise.

The design was read again after the CI cost cut, with a clean-clone run
(items E17 and E18).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E17
     - Five corners do not fit CI: at the benches' floors two more corners
       would cost about 300 CPU-minutes, and three corners already took
       235.4 CPU-minutes, which on two cores missed CI's 120 minutes.
     - Serious
     - CI keeps tt, ss and ff. Each crossing case is to be a project row at
       one of them with the crossing set by the row's ``at``, and the lock
       at the passive crossings is to run in ``make crossings``. A fixed
       deck (``make hostspeed``) runs at the start of CI, so that runs on
       hosts of different speed can be compared.
     - The host deck's ``bench_cpu_s`` in the README's table of CI runs. The
       crossing rows and the lock in ``make crossings`` are not built
       (``crossing_rows`` and ``crossings_lock`` in ``signoff/pending``).
   * - E18
     - ``bias`` left six internal nets with xschem's generated names
       ``net1`` to ``net6``.
     - Minor
     - The nets are named ``foot``, ``refstack``, ``gate``, ``outstack``,
       ``tail`` and ``load``.
     - ``cells/bias.sch``; its netlist holds no generated name.
