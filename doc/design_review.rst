Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and again later from the plan alone. Each row below is a fault they showed with a concrete
case. The last column names the run that now covers it. Figures quoted here come from the
schematic runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 0.6 V excess at ss_hot: an NMOS first stage on a diode at 0.5 uA needs 1.0 to 1.6 ns
       to move its charge, so detection takes 1.15 to 1.8 ns.
     - blocker
     - PMOS common-gate detector in the pair, C_c about six times the own capacitance of
       ``pre``, I_L about 4 uA, and a first stage (lvt NMOS against a 0.44 uA source) that
       trips near its V_T.
     - ``pixel.delay_ns`` at every corner (row detect_delay).
   * - R2
     - A threshold of 2 V_GS,N - V_SG,F drifts about -2.5 mV/K, wider than the DAC span, so the
       range rows and the trim fail at ss_cold and ff_hot.
     - blocker
     - Threshold as the difference of two pfet_01v8_lvt overdrives of one unit device in one
       well tied to ``pre``.
     - ``trim.threshold_low_mv``, ``trim.threshold_high_mv``, ``trim.threshold_mv`` at every
       corner.
   * - R3
     - A standard-V_T follower leaves no DAC headroom at 1.62 V in calibration.
     - major
     - lvt pair, no output cascode, DAC cells switched at their gates.
     - ``trim`` at ss_cold, codes 0 and 31.
   * - R4
     - With three cycles a step, a decision uses one stale sample, so a kept bit blocks every
       later clear.
     - blocker
     - Four cycles a step, decision on the two samples taken after the trial code.
     - ``pixel.trim_threshold_mv`` and ``pixel.code`` at every corner. The self-checking logic
       bench is not built yet (pending).
   * - R5
     - A photon inside a clock-long ``clear`` latches the SPAD while quench fights reset.
     - major
     - No ``clear`` port. ``cal`` falling fires the pixel's own ``rst`` one-shot, and
       ``q_on = det & !ho & !rst & !cal``.
     - ``pixel.count_errors`` with a photon 2 ns after ``cal`` falls
       (``pixel.cal_photon_gap_ns`` prints the nearest gap).
   * - R6
     - A keeper on during calibration latches the SPAD at 1.2 V excess and divides the
       reference.
     - blocker
     - Keeper off while ``cal`` is high; calibration path 46 to 86 kOhm over the corners.
     - ``pixel`` at 1.2 V excess with photons during calibration, ``pixel.trim_threshold_mv``.
   * - R7
     - A reset stalled at 0.3 V passed, because the figure took the last exit from the band.
     - blocker
     - Last entry into the band after ``rst`` rises, rest taken before the photon, no value if
       the anode is outside the band at the next photon or at the end.
     - ``tests/test_measure.py`` with the stalled case in ``tests/cases/reset.raw``.
   * - R8
     - ``pre`` is left low after reset and its refill kicks the floating anode, so reset takes
       about 15 ns at ss_cold.
     - major
     - ``pup_b`` pulls ``pre`` up early in ``rst`` and is released at least 1 ns before ``rst``
       ends; a 100 uS keeper absorbs what is left of the refill.
     - ``pixel.reset_ns`` at ss_cold (row reset_settle).
   * - R9
     - If the hold-off capacitor is cleared as soon as ``det`` falls, ``rst`` ends 0.3 ns after
       it starts.
     - minor
     - The ramp is held until the one-shot has ended.
     - ``holdoff`` bench prints ``rst_width_ns`` and ``pup_lead_ns``.
   * - R10
     - Eight pixel runs of 5 us at a 1 ps step exceed the CI budget.
     - major
     - 50 ps output step, 1 ns maximum step, only the probed nodes saved.
     - CI wall time in the README.
   * - R11
     - At ff_hot the off-state leakage of a short quench PMOS lifts the anode's rest to 55 to
       203 mV against a weak keeper.
     - blocker
     - High-V_T quench device (pfet_01v8_hvt) and a 100 uS keeper.
     - ``pixel.reset_ns`` and ``pixel.count_errors`` at ff_hot.
   * - S1
     - Quench lifts ``pre`` above vdd. The DAC cells push charge onto the reference line that
       also starves the hold-off, so the hold-off in the pixel may exceed 11 ns while the
       hold-off bench alone still reads 8.5 ns.
     - major
     - The hold-off has a diode line of its own (``vbho``), fed through the NMOS line, and the
       comparator's pull-up hangs on the DAC line instead. The hold-off is taken from the whole
       pixel as well.
     - Project row holdoff_in_pixel (``pixel.holdoff_ns``) at every corner.
