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
     - The logic-bench cases ``no_reference_before_start`` and
       ``no_reference_while_locked``. The driver's cases are not built yet
       (pending, ``driver``).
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
     - The ``lock200`` bench runs the whole lock bench with a 200 MHz
       reference at each corner, and the project rows ``lock_200mhz``,
       ``spur_200mhz`` and ``spe_200mhz`` hold it to the limits of the
       250 MHz rows.
