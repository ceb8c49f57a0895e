Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and again later from the plan alone. Each row below is a fault they showed with a concrete
case. The last column names the run that now covers it. Figures quoted here come from the
schematic runs named in the README.

In calibration the coupling switch is now open, and C_c's lower plate is held at a fifth of
``vref``, so ``pre`` lands near its armed level when the calibration-end ``rst`` ends. That
changed plan went to one fresh reviewer with only the specification and the plan, after a first
version (the plate at vss) had run at five corners. Its findings are the P rows, and L1 is the
fault that led to the change.

The engine now decides each bit on the second and third samples of ``det`` in a step, not the
first two. That changed plan went to one fresh reviewer with only the specification and the plan,
after the engine had been changed and before it landed. Its findings are the E rows, and K1 is the
fault that led to the change.

The engine now runs steps of five cycles and clears a bit only when ``det`` reads high 200, 300
and 400 ns after the trial code. That changed plan went to one fresh reviewer with only the
specification and the plan, after the engine had been changed and run at the two crossings that
showed the fault. Its findings are the M rows, and K2 is the fault that led to the change.

The trim yield work changed the threshold pair (four follower units behind a poly resistor R_F)
and added a start-up kick on ``iref``, and it changed the hold-off's trip to a comparator. Each
changed plan went to one fresh reviewer with only the specification, that plan and the
netlists. The B rows come from the reading of the pair and DAC, after the schematic had been sized
and while the DAC was redrawn (the reviewer read a version with 39 offset units and R_F of about
46 kOhm; the landed one has 38 units and about 50 kOhm); the H rows from the reading of the hold-off, which ran while the
change was being landed.

R32 to R35 come from the review of the resized detection path, and R36 to R39 from a fresh
reading of the plan for the re-arm work. Closing R32 changed the architecture: the bottom plate of
C_c now hangs on the anode through a switch S (block ``coupling_switch``), which opens on ``det``
and closes late in ``rst``, so ``pre`` never sees the quench swing or the anode's fall and relaxes
in about 0.5 ns without C_c. The restore pull-up of ``pre`` and its pulse are gone, and ``rst``
lasts 1.4 to 2.6 ns. The changed plan went to one fresh reviewer, who had only the specification,
the plan, the prototype's figures and the netlists, before ``bias_pair`` was redrawn for the new
pin and C_c. Its findings are the G rows.

R22 to R26 come from the review of the drawn core, and R27 to R31 from a fresh reading of the plan
for the work that followed. R23, R25, R26 and R29 are closed by later work (the hold-off and trim
yield, and the whole pixel drawn with a gate input), and their rows say what covers them until
then. The detection path at fs_hot (R24) was closed with sizes only (detector units, C_c, I_L,
I_0 and the length of ``rst``) and a one-shot whose slow stage is now a single one, so no
architecture changed. The changed plan still went to one fresh reviewer (F rows below) before the
one-shot is drawn; the pair and the DAC had been redrawn by then.

R12 to R21 were found by reading the first cut and running its benches at the crossings. Closing
them changed the architecture (pair well on vdd, the I_L mirror inside the DAC, the keeper gated
by ``q_on``, a longer ``pre`` restore), so the changed plan went to one more reviewer who had
only the specification and that plan. That review (C1) ran while the first layouts were already
being drawn, not before. Its one finding changed only the comparator's sizes, and the comparator
was redrawn afterwards.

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
   * - R12
     - tt, 20 mismatch samples: where code 0 never trips, the trim bench exited and lost
       ``threshold_mv`` although the search had landed.
     - blocker
     - Every figure of ``trim`` is measured on its own. ``threshold_high_mv`` is the first code
       from 0 upwards that trips inside the sweep (to 0.6 V), printed with ``high_code``, and
       ``code_margin`` is printed.
     - ``tests/test_trim_bench.py`` (behavioural cells whose codes 0 and 1 never trip, and a case
       where nothing trips); rows threshold_trimmed_mismatch and trim_code_margin_mismatch.
   * - R13
     - tt sample 7 reached only 98.5 mV at code 0: the top of the range rested on an I_0 - I_L of
       0.25 uA against a spread of about 0.5 uA.
     - blocker
     - I_L sink moved into ``bias_dac`` with a mirror of one NMOS unit (0.5/4), ten feeder
       units, and I_0 below I_L, so the trimmed code sits mid-range. ``make mismatch`` prints the
       spread of I_L, I_0, I_0 - I_L and the pair's trip over 16 seeds; the budget is in the
       README.
     - threshold_trimmed_mismatch and trim_code_margin_mismatch (20 samples);
       function_mismatch and threshold_trimmed_engine_mismatch (5 whole-pixel samples).
   * - R14
     - fs 1.98 V 125 C: code 31 gave 158 mV and the search ended at code 31, because M_D worked
       in triode with 0.12 V across it.
     - major
     - Pair well tied to vdd (body effect lifts ``pre`` by 0.1 to 0.15 V), reviewed as a change
       of architecture (C1 below). ``trim`` prints ``headroom_mv``.
     - Rows detector_headroom (at least 150 mV) and trim_code_margin (at least 3) at every
       corner; the crossing runs in ``doc/crossings.rst``.
   * - R15
     - fs 1.98 V 125 C: hold-off 11.07 ns on its bench and 11.52 ns in the pixel.
     - major
     - One NMOS unit (0.5/4) for the diode and the hold-off feeder, so the feeder ratio holds at
       every corner; the hold-off bench now takes ``vbho`` from the pixel's own ``bias_dac``.
     - ``holdoff`` and holdoff_in_pixel at every corner; the crossing runs.
   * - R16
     - ff_hot, 1.2 V: ``pre`` 50 mV above rest when ``rst`` fell, and the sense node peaked near
       the first stage's trip.
     - major
     - Stronger and longer ``pre`` restore and a longer ``rst`` (4.6 ns at ff_hot). ``pre`` is
       still 60 to 100 mV above rest when ``rst`` falls at tt and ff_hot (``rearm_pre_mv``), so
       the fix is the measured margin, not a ``pre`` at rest.
     - Row rearm_margin (``pixel.rearm_margin_mv``, at least 50 mV) at every corner and both
       excess biases; function_mismatch.
   * - R17
     - ``quench_hold_mv`` read 0 mV at every corner by construction.
     - minor
     - Window from 2.5 ns after onset to ``rst`` rising; no value if the anode has not crossed
       the excess bias by then.
     - ``tests/test_measure.py`` (a dip below the excess bias inside the window); row quench_hold.
   * - R18
     - tt: the keeper fought the quench PMOS for the whole hold-off, about 0.7 pJ an event.
     - minor
     - Keeper gate is NOR(``cal``, ``q_on``).
     - Row event_energy (``pixel.event_energy_pj``, at most 3 pJ) at every corner.
   * - R19
     - 7 % of detection-delay margin at ss_hot before layout.
     - risk
     - Detection path drawn compact, NOR PMOS widened, first DAC layout redrawn; each drawn
       block's ``wiring_fF`` printed.
     - detect_delay on the extracted blocks at every corner.
   * - R20
     - Benches named the standard-cell SPICE by an absolute path.
     - minor
     - The cells come in through ``[spice] include`` with ``$PDK_ROOT``.
     - The clean-clone CI run.
   * - R21
     - Under mismatch the copy pixel measured the main pixel's code on other devices (55.8 to
       232 mV).
     - minor
     - The copy is trimmed by an engine of its own (``rtl/cal_engine_pair_cosim.sv``), and
       every figure of ``pixel_post.py`` is measured on its own.
     - threshold_trimmed_engine_mismatch (5 whole-pixel samples at tt).
   * - C1
     - Fresh review of the changed plan: at fs 1.62 V 125 C ``pre`` is 0.62 V at the trip, M_D
       has 0.18 V across it, and code 31 gives 79 mV against at most 60 mV. The same review
       found no fault in the threshold cancellation with the well on vdd, the codes that never
       trip, the single-unit mirror, the keeper gating or the start-up sequence, and did not
       check the re-arm race or the delay.
     - major
     - First-stage pull-up halved to 0.22 uA, which lowers the sense-node trip: 48.8 mV at code
       31 and 201 mV across M_D at that crossing.
     - The crossing fs 1.62 V 125 C in ``doc/crossings.rst``; row detector_headroom.

   * - R22
     - tt, 0.6 V: the pixel bench's 1 ns step split the hold-off into two groups 1.1 ns apart,
       and only the longest hold-off of a run was judged (a tt mismatch sample read 5.88 ns and
       passed). The same step ended the SPAD model's avalanche early at fs_hot (0.46 to 0.47 V on
       the anode in place of 0.5 V), which made the pixel bench's delay about 0.15 ns long.
     - major
     - Breakpoint sources hold the step under 0.1 ns over every event after the trim (80 ns
       where re-arm photons follow, 20 ns elsewhere), the global step stays 1 ns, and the SPAD
       latch has a 50 ps state. At tt the pixel bench's shortest hold-off is 7.731 ns against
       7.747 ns on the hold-off bench. Its longest, 7.931 ns, is the photon 3 ns after ``rst``
       falls, whose ``vbho`` has not settled. A run with steps of about 0.01 ns gives the same
       within 0.03 ns.
     - Rows holdoff_in_pixel and holdoff_in_pixel_shortest at five corners.
   * - R23
     - The hold-off fills its window over the corners and spreads by 0.76 ns rms under mismatch.
     - major
     - Partly closed. The ramp is now eight 0.5/4 units chosen at their gates (no switch in the
       ramp path), on a gate-oxide capacitor, and it trips a small comparator against a reference
       made by one more unit into a long lvt NMOS diode near its zero-temperature-coefficient point.
       The hold-off bench reads 7.29 to 9.63 ns over the twenty corners of the range (was 6.33 to
       10.30 ns), and 7.65 to 9.35 ns on 20 samples at tt, but its sigma is 0.412 ns (``signoff run``) against the
       0.35 ns aim, so holdoff_sigma is pending. This change has not been read by a fresh reviewer
       before it landed (see the H rows).
     - holdoff_mismatch and holdoff_sigma (20 samples at tt); holdoff, holdoff_in_pixel and
       holdoff_in_pixel_shortest at five corners; the crossing record, not rerun on this design.
   * - R24
     - fs 1.62 V 125 C with the passives low: 1.43 to 1.53 ns detection delay, extracted.
     - blocker
     - M_D four units (was three), C_c 13 x 13 um (was 8.5 x 8.5), I_L nine sink units (5.0 uA),
       I_0 38 units, and ``rst`` about 10 ns at ff_hot with a longer restore pulse, so that the
       larger ``pre`` node relaxes before the anode is released. Delay budget at fs_hot: 0.14 ns
       anode to threshold, 0.45 ns sense node to the first stage's trip, 0.40 ns first stage,
       0.10 ns to ``det`` (0.15, 0.43, 0.19 and 0.10 ns at tt). Worst 1.087 ns at fs_hot.
     - detect_delay at five corners on the extracted blocks; the crossing record.
   * - R25
     - The trimmed code spreads by about 3 codes rms, and the model spreads less than the
       transistors.
     - major
     - Closed for the rows at tt. The model's untrimmed sigma now comes out within 15 % of the
       20 transistor samples at the same code (``make spread`` fails otherwise, and a test reads
       the record), and the trimmed code stays at least two codes from either end at four sigma.
       The follower grew to four units behind a poly resistor R_F, so the first code that trips
       sits lower in inversion and the range reaches down without lowering its top. The B rows
       hold what the fresh reading of that change found.
     - trim_code_margin_mismatch, dac_range_high_mismatch and dac_range_low_mismatch on 20
       samples; the spread record.
   * - R26
     - Rows read "met on the schematic" while ``holdoff_delay`` and ``cal_switch`` are
       schematics and the wires between blocks are estimates.
     - minor
     - Not closed here; it belongs to the work that draws the whole pixel. The wires on
       ``anode``, ``pre`` and ``sense`` are now allowances from a floorplan.
     - The rows' status in ``signoff run``.
   * - R27
     - The detection path would be sized three times, as later DAC units and top-level wires
       load ``pre`` and ``anode``, and the delay rested on the engine's decision.
     - blocker
     - A growth budget and a floorplan sketch in ``doc/mismatch.rst`` give allowances of
       10 fF on ``anode``, 6 fF on ``pre`` and 3 fF on ``sense`` in ``circuits/pixel.sp``, and
       the path was sized against them. The model bench also runs the SPAD one code higher in
       threshold than its search found.
     - Row detect_delay_next_code (1.093 ns worst, fs_hot).
   * - R28
     - No photon arrived while the pixel settles after reset.
     - major
     - Photons 3, 10 and 30 ns after ``rst`` falls, made by bench logic from ``rst`` itself, so
       the gaps hold at every corner. They found ``pre`` 127 mV below rest at ss_cold and a
       1.256 ns delay, fixed by a longer restore pulse.
     - Rows rearm_photons, rearm_gap and rearm_detect_delay; detect_delay and count_errors over
       every photon.
   * - R29
     - A gate input conflicts with calibration and reset unless its priorities are set.
     - major
     - Not closed here; the gate comes with the work that draws the whole pixel.
     - None yet; the pixel has no gate input so far.
   * - R30
     - A pending delay row would hide regressions at the corners where it is met.
     - major
     - detect_delay is met at all five corners, so it is not pending and needs no second row.
       The C_c fault (9.2 x 9.2 um in place of 13 x 13) stays aimed at it.
     - ``signoff run`` with the fault.
   * - R31
     - CI time on a 2-core machine was not budgeted.
     - major
     - The README gives ``.ci/run``'s wall and CPU time. The pixel bench's finer steps cost about
       40 % more CPU than the 1 ns step at tt, so only events after the trim get them.
     - CPU time in the README, under 180 minutes.
   * - R32
     - ``rst`` lasted 10 to 17 ns (19.9 ns after calibration) while ``pre`` relaxed through the pair
       with C_c on it, so the dead time was 17.5 to 25.9 ns and a photon inside ``rst`` latched the
       SPAD for up to 18 ns (about 4.7 pC at ss_hot).
     - blocker
     - C_c floats on its anode side from detection to late in ``rst`` (switch S, W 6). Budget of
       the 3 ns after the hold-off: 0.2 to 0.4 ns from ``ho`` to ``rst``, 0.2 to 0.4 ns for the
       anode to fall, then ``pre`` relaxes with about 60 fF and S closes 0.5 to 0.9 ns into ``rst``
       with ``pre`` within about 15 mV of its relaxed level. A compensation capacitor (4.6 x 4.6 um)
       precharged after S closes sets where ``pre`` lands: 8 to 26 mV above rest at 0.6 V excess
       over the five corners. ``rst`` is 1.40 to 2.58 ns and the calibration-end pulse 1.07 to
       2.13 ns.
     - Rows rst_width, holdoff_rst_width, cal_rst_width, dead_time, rst_photon_charge (and
       _high), cal_photon_charge (and _high), rearm1_detect_delay at five corners; the
       count-loss record.
   * - R33
     - The crossings sample 8 of the 20 corners of the range; the top of the DAC range is
       233.5 mV at ff 1.98 V -40 C.
     - major
     - ``make crossings`` runs the trim, hold-off, pair start-up and ``calend`` benches at all
       twenty corners of the range, each with the passives high, and the whole pixel and
       ``calphoton`` at eight crossings. No row misses there: the range top is at least
       261.2 mV (ff 1.98 V -40 C) and the pair start-up, with C_c's lower plate at vss as in calibration, at
       most 250.7 ns (ff 1.98 V 125 C).
     - ``doc/crossings.rst``.
   * - R34
     - ``pre`` peaked 0.11 to 0.18 V above the supply at every quench, and the sense node 0.03 V
       lower.
     - major
     - With S open from detection the quench swing no longer reaches ``pre``; it rises only by the
       detection swing and the pair's drift, 0.1 to 1.0 V under the supply over five corners and
       both excess biases. No clamp device was added (see R37).
     - Rows pre_over_supply and sense_over_supply.
   * - R35
     - The photon 2 ns after ``cal`` falls was judged by nothing.
     - minor
     - The count runs from ``cal`` falling, and the photon has a charge row of its own.
     - count_errors (function_typical, function_corners); cal_photon_charge.
   * - R36
     - A photon inside ``rst`` would fail the count, the re-arm margin and the reset rows of a
       pixel that behaves.
     - blocker
     - Every photon that fires the SPAD owes exactly one ``det`` edge within 5 ns of the later of
       its onset and re-arm, from ``cal`` falling; the photon inside ``rst`` has a slot of its own
       and its host event is left out of ``reset_ns``, the re-arm margin and the event energy.
       Known-answer tests in ``tests/test_measure.py``.
     - The count's tests; function_typical and function_corners with the new photons.
   * - R37
     - Keeping the charge of C_c across the event with ``pre`` attached puts ``pre`` far above the
       supply; a clamp was asked for whatever the restore.
     - major
     - C_c keeps its charge with ``pre`` detached instead: its anode plate floats between about 0
       and vdd - V_r, and ``pre`` never follows the quench. No clamp device was added, which
       departs from the finding's fix. A static clamp cannot both stay off at rest plus 0.47 V and
       sink 250 uA by the supply plus 0.1 V at ss_cold, where the two are 0.34 V apart, within the
       6 fF allowance (design failures, "Clamp of pre out of reach for a static device"). The
       over-supply rows stand in for the clamp.
     - Rows pre_over_supply and sense_over_supply at both excess biases.
   * - R38
     - A blanking that frees the anode while ``pre`` settles gains no time and fails the reset row.
     - major
     - No blanking. The anode is released only after S has closed, with ``pre`` within about
       15 mV of its relaxed level.
     - reset_settle, dead_time and the charge rows at five corners.
   * - R39
     - The low end of the range under mismatch would be judged at tt, where it cannot fail.
     - minor
     - The bottom of the range is judged on 20 samples at fs_hot (52.0 mV worst, at most 60 mV),
       and the top on 20 samples at tt, where 3 samples miss (221.0 mV lowest). The top stays
       pending for the DAC redraw of the trim yield work.
     - Rows dac_range_low_mismatch and dac_range_high_mismatch (pending).
   * - F1
     - Fresh review of the changed plan: a photon during ``rst`` latches the SPAD through the
       reset switch (at least 167 uA at 0.6 V excess) until ``rst`` ends, and is reported up to
       about 16 ns late at ss_hot. With ``rst`` at 10 to 17 ns that window is 2 to 4 times
       longer than before, and so is the dead time (count loss at 50 Mcps, tt: 38.5 % against
       35.4 % on the earlier sizes, ``make countloss``).
     - major
     - Closed with R32: ``rst`` is 1.40 to 2.58 ns, and the photon inside ``rst`` conducts at most
       0.54 pC at 0.6 V excess and 1.04 pC at 1.2 V.
     - Rows rst_width, rst_photon_charge and rst_photon_charge_high; the count-loss record.
   * - F2
     - The larger C_c lifted ``pre`` and the sense node to 2.1 to 2.4 V during every quench,
       above the rating of the 1.8 V pair and first stage.
     - major
     - ``pup_b`` is now also low while ``q_on`` is high, so the restore device holds ``pre`` at
       vdd through the quench. ``pre`` now peaks at 1.975 V at tt (2.08 V before) and 2.12 V at
       ff_hot with a 1.98 V supply, where the edge still overshoots by 0.14 V.
     - Superseded by R34: the pull-up is gone and S keeps the quench swing off ``pre``. Rows
       pre_over_supply and sense_over_supply.
   * - F3
     - The code-31 threshold at fs_hot under mismatch: in the reviewer's own sketch 8 of 20
       samples were above 60 mV (mean 52 mV, sigma 19 mV).
     - major
     - Not closed here; the range under mismatch belongs to the trim yield work, where the DAC is
       redrawn. The corner figure is 41.5 mV at fs_hot.
     - dac_range_low at five corners.
   * - F4
     - The calibration-end pulse was shorter than the hold-off's ``rst`` (6.2 against 10.1 ns),
       so ``pre`` could be far above rest when the pixel is first armed at ff_hot.
     - risk
     - With ``pre`` restored inside ``rst`` the calibration-end pulse only has to match it: 1.07 to
       2.13 ns.
     - Row cal_rst_width at five corners.
   * - F5
     - The pair start-up margin shrinks with the larger C_c; from a cold bias line the reviewer's
       sketch needed 380 ns at ss_cold to settle within 5 mV.
     - risk
     - None. The row, from supply and reference at 90 % to ``pre`` within 10 mV, reads 245 ns at
       ss_cold.
     - Row pair_startup.
   * - F6
     - The sense node resolves a small overdrive more slowly with the larger C_c, so a trial near
       the threshold may be decided late within its 100 ns clock.
     - minor
     - None. The engine's trimmed threshold in the whole pixel is 155.0 to 164.2 mV at the five
       corners.
     - Row threshold_trimmed_engine at five corners.
   * - G1
     - Fresh review of the re-arm plan: in calibration ``det`` toggles at each trial, S would open
       and close with it, and the kicks through S and the compensation would make the search trim
       to a hysteresis (up to full scale with the compensation).
     - blocker
     - ``det`` opens S only while ``cal`` is low. The same fault showed in the first whole-pixel
       run (210 mV trimmed threshold at tt) before the review came back.
     - threshold_trimmed_engine at five corners.
   * - G2
     - No single compensation centres the landing of ``pre``: the relax window was a gate delay
       and the pair relaxes at gm/C, so the landing moved from -48 mV (ss_cold) to +10 mV
       (ff_hot) in the prototype, against a window of a few mV.
     - major
     - Longer window (L 1.8 with a sharpened edge), and the pull-up of ``pre`` through the quench
       removed, which also took away a 48 mV kick on the DAC's reference line. The landing now
       spreads by about 18 mV over five corners, and the re-arm margin is at least 120 mV.
     - rearm_margin, rearm_detect_delay and rearm1_detect_delay at five corners.
   * - G3
     - At 1.2 V excess the anode is higher when S opens, so ``pre`` lands lower.
     - major
     - Measured: 25 to 45 mV lower than at 0.6 V. The delay rows are at 0.6 V; at 1.2 V the
       reset row holds (at most 0.41 ns) and the count is exact.
     - reset_settle and count_errors at 1.2 V.
   * - G4
     - A photon during calibration latches the SPAD unless the calibration path exceeds about
       7 kOhm.
     - risk
     - Not confirmed. Every photon during calibration quenches passively at the five corners and
       at the crossings, ff 1.98 V -40 C included, where the switch carries 20 uA with the anode
       0.1 V under a 1.2 V excess. There a photon 1.07 ns before ``cal`` falls was still being
       quenched when ``cal`` fell, carried on through the calibration-end pulse and was counted
       once after it. The calibration charge row now integrates from ``cal`` falling, so it covers
       that avalanche too (0.656 pC against 2 pC there).
     - The pixel bench's photons during calibration; cal_photon_charge and
       cal_photon_charge_high; threshold_trimmed_engine; the crossing record.
   * - G5
     - The second inverter of the window drove nothing, and the slow edge of d1 drove the gate
       directly.
     - minor
     - d1 is now buffered by two inverters, and its slow load is a separate device.
     - Netlist reading; rst_width at five corners.
   * - D1
     - Found on reading the waveforms after the compensation capacitor was sized (4.6 x 4.6 um),
       after the fresh review: when S opens, kb's fall pulls ``ccb`` and ``pre`` down together, so
       ``ccb`` reaches -0.54 V at ff_hot and -0.31 V at ss_cold (0.6 V excess, one-photon deck at
       the engine's code). S then conducts a little from the anode, which sits at vdd, and ``pre``
       drops to 0.04 V at ff_hot, so the sense node falls to 0.05 V in the hold-off and ``det`` is
       held high only by the slow pull-up of the first stage (``x`` at most 0.17 V against a trip
       near vdd / 2).
     - risk
     - Not mended. Every row holds at five corners and at the eight pixel crossings, but the
       landing of ``pre`` depends on S's leakage. Pulling kb down at the start of ``rst`` was
       tried and moved the same -0.6 V excursion there, with ``pre`` 0.4 to 0.5 V under rest when
       S closed (design failures, "Compensation kick moved to the start of rst"). Even once the
       anode has fallen, M_F holds ``pre`` only at its rest gm, so ``pre`` would take an estimated 2.5 ns
       (about 100 fF over 40 uS) to recover from a later kick, longer than ``rst``. Today's kick
       at S opening has the whole hold-off for that. No mend was found in this work.
     - hold-off, quench_hold and count_errors at five corners and in the crossing record.
   * - B1
     - The top of the range at one whole unit of excess current is only 243 to 253 mV at 1.98 V
       and -40 C (sf, ss, tt, ff), against a pair offset of about 14 mV rms. On 20 samples at
       sf 1.98 V -40 C three tops read 211.5, 236.6 and 237.5 mV. Mismatch is drawn at typical
       only, where the lowest of the same seeds is 279.7 mV.
     - major
     - Open. The rows hold at tt on 20 samples (276.4 mV lowest) and nominal at every corner of
       the range (261.2 mV lowest, at ff 1.98 V -40 C). A top cell of half a unit, a higher
       detector overdrive or larger pair units would raise the one-unit top by 35 to 45 mV.
     - dac_range_high_mismatch at tt; no row draws samples at a cold corner yet.
   * - B2
     - The start-up kick drives ``vbn`` to 1.57 V against 0.69 V at ff 1.98 V 125 C, code 16,
       the sense node then toggles ``det`` and R_F stretches the settling of ``pre`` (about 50 ns
       time constant with C_c). On the reviewer's own power-up deck ss 1.98 V -40 C took 291 to
       296 ns for codes 11 to 14, and 306 ns with the high poly corner, which the kit's process
       corners do not load.
     - major
     - Open. The project's pair start-up bench reads 156 to 220 ns at the five corners with the
       drawn blocks extracted. A weaker kick (0.42/4) gave 145 ns at ff 125 C and 241 to 272 ns
       at ss -40 C in the reviewer's deck, not yet tried in the bench.
     - pair_startup at five corners; the crossing record, not rerun on this design.
   * - B3
     - The plan's C_c, the span at code 31 and the poly corner behind some figures disagreed with
       the netlist.
     - minor
     - C_c is 14 x 14 um as drawn, R_F about 50 kOhm at 27 C (about 130 mV at code 31, and 108 to 158 mV over
       poly corner and temperature on the reviewer's 46 kOhm). The datasheet's figures name their runs.
     - Netlist reading.
   * - H1
     - If ``det`` is still high, or rises again, as the reset pulse after a hold-off ends, the
       ramp stays cleared, no further ``rst`` comes and ``q_on`` stays low. With the anode above
       the threshold nothing then returns it, and the new comparator and its load draw 91 uA
       (tt, ``det`` driven without the bench's latch). The inverter trip before it locked the same
       way but drew nothing.
     - blocker
     - Open. The ramp must re-arm on the end of the hold-off pulse alone and start again on a
       ``det`` that is high after re-arm. The hold-off bench's latch drops ``det`` after ``rst``
       rises, so no bench shows the case yet.
     - None yet; a hold-off bench case without the latch, with ``det`` high around the fall of
       ``rst``, at ff 1.98 V -40 C and ss 1.62 V -40 C.
   * - H2
     - The hold-off's sigma cannot reach 0.35 ns with this change. Most of it is the line current
       through the single NMOS unit ``xfh`` (4.5 % rms), which the reference tracks only in part,
       and at ss 1.62 V -40 C three sigma reaches about 11.0 ns.
     - major
     - Open (holdoff_sigma in ``signoff/pending``). The next attempt grows ``xfh`` and the two
       diodes of the hold-off line, about four times the area each.
     - holdoff_sigma at tt; no hold-off row draws samples at a cold corner yet.
   * - H3
     - The one-shot's ``rst`` is 0.79 to 1.03 ns at 1.98 V -40 C (ff, fs, tt), shorter than the
       1.4 ns its comment gives, and the calibration-end pulse 0.78 ns at ff 1.98 V -40 C.
     - major
     - Open. The one-shot is unchanged by this work; the reset row holds at the five corners and
       at the pixel crossings of the last crossing record.
     - reset_settle at five corners; the crossing record.
   * - H4
     - The comparator kicks ``vref_h`` by 10 mV at the trip and 17 to 28 mV after the snap, and
       the ramp start dips ``vbho`` by 13 to 18 mV.
     - minor
     - Open. The second hold-off of the bench is 0.02 to 0.06 ns shorter than the first.
     - holdoff_again_ns in the hold-off bench.
   * - H5
     - ``vref_h`` moves 2.4 to 12.6 mV from -40 to 125 C away from tt, and spans 0.71 to 0.82 V over
       process, most of the corner spread of the hold-off.
     - minor
     - Taken into the budget; the corners read 7.29 to 9.63 ns.
     - holdoff at five corners.
   * - H6
     - ``vbho`` and ``vref_h`` settle about 1.3 to 1.4 us after the reference starts, so a
       calibration that ended sooner would give wrong first hold-offs.
     - minor
     - Open. The engine's calibration ends about 2.7 us after enable in the pixel bench, whose
       first hold-offs are judged by holdoff_in_pixel.
     - holdoff_in_pixel and holdoff_in_pixel_shortest at five corners.
   * - H7
     - The plan gave the ramp capacitor as 1.7/1 and about 13 fF, the netlist has 1.35/1.
     - minor
     - The netlist's 1.35/1 (about 10 fF of the 22.4 fF on the ramp by ``make mismatch``) is the
       design; every figure here is from it.
     - Netlist reading.
   * - K1
     - ss_cold: ``det`` still high 100 ns after a trial code, plus one avalanche, cleared a kept
       bit (code 7, 265 mV).
     - blocker
     - Decide on samples from 200 ns after the trial code on (now 200, 300 and 400 ns).
     - cal_photon rows, ``calphoton`` bench.
   * - E1
     - ss_hot, last step: the trial code's threshold is 153 mV, ``det`` settles in 242 ns and one
       avalanche holds it about 145 ns, so one photon between about 155 and 300 ns after the code
       clears bit 0 and the trim ends one code lower (168.8 mV).
     - major
     - Closed for this photon by the samples at 200, 300 and 400 ns (K2): ``calphoton`` at ss_hot
       ends on code 13. The hold still grows without bound as a trial nears the reference, so a
       photon before the first sample moves such a trim by one code (``calkept``, 173.0 mV).
     - cal_photon_code_shift at five corners; cal_kept_threshold rows.
   * - E2
     - Two avalanches in one step, before each deciding sample, clear a kept bit (step 1 at tt:
       code 7, about 280 mV). With three samples (K2) it takes two avalanches at 1.2 V excess
       and three at 0.6 V; the datasheet estimates 0.5 % a kept step at 1 Mcps (M2).
     - major
     - Not mended: repeating a step on an avalanche would be a new engine feature. The datasheet
       states that the trim assumes a SPAD close to dark, with these figures.
     - Datasheet; no bench sends two photons in one step.
   * - E3
     - The reviewer read the ss_hot figures as contradicting each other (one code step of 4 mV).
     - minor
     - No fault: the steps are counted 0 to 4, and the last decides bit 0. At ss_hot the path is
       16, 8, 12, 14, 13; code 13 trims to 153 mV (static, ``trim``) and code 12 to 168.8 mV
       (``calphoton``, whose ramps read code 13 at 149.3 mV). The docs name the step by its bit.
     - ``calphoton`` prints ``det_settle_ns`` for every step of pixel 0.
   * - E4
     - The Icarus bench lets ``det`` settle 150 ns after a code change and holds it a fixed time
       a photon (now 140 ns), so it never shows the ties of E1.
     - major
     - Kept as it is: the behavioural pixel models ``det`` away from a tie (137 ns and 135 ns are
       the longest the transistors showed there), where the engine's answer is defined. A tie has
       two right answers, and the transistor bench judges it.
     - logic_bench; ``calphoton`` on transistors at five corners and eight crossings.
   * - E5
     - The new rule had not run at the crossings or on mismatch samples; at a crossing with less
       comparator headroom a trial code away from the reference might settle later than 200 ns.
     - major
     - ``make crossings`` now runs ``calphoton`` with the whole pixel at the eight pixel crossings,
       and the pixel's five mismatch samples at tt run the new rule in CI.
     - The crossing record; function_mismatch and threshold_trimmed_engine_mismatch.
   * - E6
     - The bench places photons only 8 ns before samples, on two of the five steps.
     - minor
     - Kept: each ``calphoton`` run is about six minutes for five pixels. The photons before the
       three samples follow the first cleared bit wherever the search puts it.
     - ``calphoton``.
   * - L1
     - fs_hot: ``pre`` 60 mV under its armed level when the calibration-end ``rst`` falls, so a
       photon 1 ns later is detected in 1.531 ns.
     - blocker
     - ``ccb`` at a fifth of ``vref`` in calibration, S open then.
     - cal_end_detect_delay, ``calend`` bench.
   * - P1
     - With ``ccb`` at vss in calibration ``pre`` lands at its trip. Where the last bit is cleared
       on the edge that lowers ``cal``, ``pre`` stands above the trip when ``rst`` falls, and
       ``det`` may rise with no photon.
     - blocker
     - ``ccb`` at a fifth of ``vref`` instead, so ``pre`` lands 12 to 36 mV under its trip at
       the five corners. At the 1.98 V crossings its worst case lands within about 5 mV of the trip,
       on either side, which the sense node's margin judges, as after a hold-off reset.
     - ``calend`` runs the cleared last bit wherever the trimmed code is even; cal_end_margin and
       cal_end_false_rises, at five corners and the twenty crossings.
   * - P2
     - A photon in the last tens of ns of calibration leaves ``pre`` raised when the pixel arms,
       which with ``pre`` at its trip would fire it.
     - major
     - As P1.
     - ``calend`` runs a photon 20 ns before ``cal`` falls; cal_end_margin and
       cal_end_false_rises.
   * - P3
     - Between ``cal`` falling and ``rst`` rising both are low, so S could close with the anode
       still at 150 mV while the clamp has let ``ccb`` go, and charge sharing lifts ``pre`` about
       86 mV.
     - major
     - S is held open by a copy of ``cal`` delayed about 1 ns, until ``rst`` and its own delay
       hold it. The clamp opens on ``cal`` itself.
     - cal_end_margin, cal_end_false_rises at five corners and twenty crossings.
   * - K2
     - tt 1.62 V 125 C and ss 1.98 V 125 C, 1.2 V excess: one avalanche 15 to 30 ns before the
       sample at 200 ns held ``det`` past 300 ns and ended the trim at 188.8 and 187.2 mV.
     - blocker
     - Five-cycle steps; a bit is cleared only when ``det`` reads high at 200, 300 and 400 ns.
     - cal_kept_threshold rows (five corners and both crossings), ``calkept`` at the eight
       whole-pixel crossings.
   * - M1
     - The changed plan said a larger code gives a higher threshold; with that, "clear on a high
       ``det``" would end every search at code 31.
     - minor
     - No fault in the design: a larger code gives a lower threshold, as the pin table, the engine
       and the logic bench's curves have it. The sentence was wrong only in the text handed to the
       reviewer.
     - logic_bench (every final code 0 to 31); trim rows at five corners.
   * - M2
     - Two avalanches still clear a kept bit at 1.2 V excess: at tt 1.62 V 125 C photons about 180
       and 290 ns after the trial code keep ``det`` high at all three samples, about 0.25 to
       0.56 % a kept step at 1 Mcps.
     - major
     - Not mended: repeating a flagged step would be a new engine feature. The datasheet states
       the estimate (0.5 % at 1 Mcps at 1.2 V excess, three avalanches at 0.6 V) and that the
       trim assumes a SPAD close to dark.
     - Datasheet; no bench sends two photons in one step.
   * - M3
     - Where the last bit is cleared, ``det`` is still high when ``cal`` falls, which a
       level-enabled output could count as a photon.
     - minor
     - No fault: the fall of ``cal`` fires the pixel's own ``rst``, which empties the sense node,
       and ``det`` is low through it; the first photons after calibration are judged from there.
     - ``calend``'s cleared case: cal_end_false_rises and cal_end_margin at five corners and
       twenty crossings.
