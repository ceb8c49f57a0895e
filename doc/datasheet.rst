Thoquen SPAD front end
======================

Thoquen is an active-quench, active-reset front end for one SPAD pixel on SKY130 1.8 V devices.
An avalanche lifts the anode, and a comparator held just below its trip by a self-biased PMOS
pair flips within about a nanosecond. A PMOS then pulls the anode above the excess bias, a
current-starved delay holds it there for a set hold-off, and an NMOS returns it to ground. At
power-up a successive-approximation engine ties the anode to a 150 mV reference and trims the
comparator's threshold through a 5-bit current DAC, so the pixel detects photons whose avalanche
lifts the anode by 150 mV whatever the process, supply and temperature.

The threshold is the difference of two overdrives of one pfet_01v8_lvt unit device, the detector
at the sink current I_L against the follower at the rest of the DAC current. Both share source and
well, so their V_T and its corner shift cancel, and the DAC code moves the threshold over 300 mV
with no trim of V_T.

Sources
-------

The re-arm work changed the reset and restore: C_c (now 14 x 14 um) floats on its anode side
through a coupling switch from detection to late in ``rst``, the pull-up of ``pre`` is gone, and
``rst`` lasts 1.4 to 2.6 ns. The section "Re-arm" below and the README's results table hold the
figures of ``signoff run signoff/thoquen.toml`` on this design at five corners. The
Characteristics table and the threshold, delay and hold-off plots were not regenerated: they are
from the run of earlier sizes (commit 2c9769e) at four corners, and their reset, energy, delay
and start-up figures no longer hold (the engine's steps are now five cycles). The count-loss figures and plot data come from ``make countloss`` on this
design.

Each figure below names where it came from:

- **extracted**: ``signoff run signoff/thoquen.toml`` of commit 2c9769e, with the five drawn blocks
  (``bias_dac``, ``bias_pair``, ``comparator``, ``quench_switch``, ``reset_switch``) simulated from
  their extracted layouts and ``holdoff_delay`` and ``cal_switch`` from the schematic, with
  estimated wire loads between blocks.
- **record**: a make target outside CI, run on that commit with the same netlists, whose output was
  kept in ``doc/records/`` with its command (``make model``, ``make spread``, ``make countloss``,
  ``make holdoff``). The records in ``doc/records/`` now hold the runs on the resized design
  except ``make spread``.
- **model**: ``thoquen/model.py`` with parameters fitted by the model bench at the same corner.

The corners of those tables are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V,
125 C) and ff_hot (ff, 1.98 V, 125 C). The crossings of the supply and temperature ranges, run
on this design at all twenty corners of the range for the short benches, are summarised under
"Open items" and listed in ``doc/crossings.rst``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ``anode``
     - inout
     - 0 to vdd
     - SPAD anode; the cathode sits at breakdown plus the excess bias
   * - ``det``
     - out
     - CMOS
     - high from detection to the start of reset; drives one sky130_fd_sc_hd__buf_2 input placed
       at the pixel; buffer it there before any longer wire. The detection-delay figures hold for
       that load.
   * - ``vref``
     - in
     - 150 mV
     - calibration reference, through its own source impedance; loaded by about 0.3 uA while
       ``cal`` is high
   * - ``iref``
     - out
     - about vdd - 0.85 V
     - 1 uA reference current sunk by the system
   * - ``code4`` to ``code0``
     - in
     - CMOS
     - DAC code from the engine, a larger code gives a lower threshold
   * - ``cal``
     - in
     - CMOS
     - 1 ties the anode to ``vref`` and holds quench, reset, keeper and hold-off off
   * - ``sel1``, ``sel0``
     - in
     - CMOS
     - hold-off setting, 01 nominal
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
     - one supply for the pixel

The engine (``rtl/cal_engine.sv``) has ``clk`` (10 MHz), ``enable`` (asynchronous, active high),
``det`` in, and ``code[4:0]``, ``cal`` and ``ready`` out. With ``enable`` low it holds code 10000
and ``cal`` high. After ``enable`` rises it waits four cycles and runs five steps of five cycles.
It decides each bit on the last three of four samples of ``det``, taken 200, 300 and 400 ns after
the trial code, so ``det`` has settled from the previous code by the first of them. A bit is
cleared only when all three are high. It drops ``cal`` after the last decision and raises
``ready`` one cycle later, 3.15 us after ``enable`` (``make engine``).

A single avalanche during calibration holds ``det`` high for 69 to 101 ns from the photon at 0.6 V
excess and 119 to 135 ns at 1.2 V, where the trial code's threshold lies 7 mV or more above the
reference. That is less than the 200 ns between the first and last deciding samples, so there it
cannot clear a bit whose trial code keeps the pixel from tripping. Nearer the reference ``det``
settles more slowly and one avalanche holds it longer, up to 336 ns at 0.2 mV from the reference,
so it can move the trim by one code to the next threshold up. In the ``calkept`` bench (photons 15
to 30 ns before the first deciding sample of the step that tries the final code, ``signoff sim``
of commit 2d965b7 at the five corners, each also at 1.62 V 125 C and at 1.98 V, 0.6 and 1.2 V
excess, drawn blocks extracted) this happens where the clean trim lies within 4.4 mV of the
reference, and the trim then ends at 167.8 to 173.0 mV; every threshold after trim there lies
between 150.2 and 173.0 mV. The ``calphoton`` bench, with a photon 8 ns before a sample, moves no
trim at the five corners.

Two avalanches within one step can still clear a kept bit, so the trim assumes a SPAD close to
dark. This is an estimate from the hold figures above, not a simulation: at 1.2 V excess ``det``
is high from about 13 ns to 120 to 135 ns after each photon, so a photon in a window of about 22
ns that covers two samples, with a second that covers the third, clears a kept bit with a
probability of about r squared x 5,400 ns squared a step for a photon rate r, 5e-5 at 100 kcps
and 0.5 % at 1 Mcps. At 0.6 V excess one avalanche covers at most one sample away from a tie, so
it takes three, about (r x 90 ns) cubed, 7e-4 at 1 Mcps.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - SPAD excess bias
     - 0.6
     -
     - 1.2
     - V
   * - Reference current into ``iref``
     -
     - 1
     -
     - uA
   * - Calibration reference ``vref``
     -
     - 150
     -
     - mV
   * - Engine clock
     -
     - 10
     -
     - MHz

The SPAD is taken as 100 fF on the anode and (excess bias)/2 kOhm of avalanche current, which stops
below 50 uA.

Characteristics
---------------

Minimum and maximum are over the four corners (and both excess biases where a row has them), and
typical is tt. Limits are the specification's, or the project's own where marked.

.. list-table::
   :header-rows: 1
   :widths: 30 16 8 8 8 6 12 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Detection delay, onset to ``det``
     - 0.6 V excess
     - 0.957
     - 0.970
     - 1.118
     - ns
     - at most 1.2
     - extracted
   * - Detection delay, onset to ``det``
     - 1.2 V excess
     - 0.532
     - 0.538
     - 0.637
     - ns
     -
     - extracted
   * - Quench, onset to anode above the excess bias
     - 1.2 V excess
     - 0.795
     - 0.865
     - 1.110
     - ns
     - at most 2.5
     - extracted
   * - Anode above the excess bias until hold-off ends, margin
     - 1.2 V excess
     - 370
     - 583
     - 722
     - mV
     - at least 0
     - extracted
   * - Hold-off, setting 01, hold-off bench
     -
     - 7.76
     - 7.76
     - 8.83
     - ns
     - 6 to 11
     - extracted
   * - Hold-off, setting 01, in the pixel
     - 0.6 and 1.2 V
     - 7.47
     - 7.84
     - 8.79
     - ns
     - 6 to 11 (project)
     - extracted
   * - Reset, hold-off end to anode within 50 mV of rest
     - 0.6 and 1.2 V
     - 0.415
     - 0.480
     - 0.921
     - ns
     - at most 3
     - extracted
   * - Threshold after trim, trimmed at the same corner
     -
     - 155.0
     - 155.0
     - 161.9
     - mV
     - 115 to 185
     - extracted
   * - Threshold after trim, 20 mismatch samples
     - tt
     - 150.3
     -
     - 163.1
     - mV
     - 115 to 185
     - extracted
   * - Threshold with the engine's code, whole pixel
     - 0.6 V
     - 154.4
     - 155.2
     - 160.7
     - mV
     - 115 to 185
     - extracted
   * - Trimmed code
     -
     - 7
     - 10
     - 11
     -
     - 3 from either end (project)
     - extracted
   * - Threshold at code 31 (lowest)
     -
     - -15.6
     - 15.0
     - 19.0
     - mV
     - at most 60
     - extracted
   * - Highest threshold over the codes
     -
     - 305
     - 305
     - 336
     - mV
     - at least 240
     - extracted
   * - Threshold step at the trimmed code
     -
     - 11.0
     - 11.2
     - 13.0
     - mV
     -
     - model, record
   * - Start-up, ``enable`` to first detection
     - 10 MHz clock
     - 2.720
     - 2.720
     - 2.721
     - us
     - at most 4
     - extracted
   * - Pair start-up, supply on to ``pre`` within 10 mV
     -
     - 177
     - 200
     - 220
     - ns
     - at most 300
     - extracted
   * - Static power, no events, reference excluded
     - tt
     -
     - 12.04
     -
     - uW
     - at most 15
     - extracted
   * - Static power at the other corners
     -
     - 10.6
     -
     - 18.8
     - uW
     -
     - extracted
   * - Energy of one detection above idle
     - 0.6 and 1.2 V
     - 1.16
     - 1.79
     - 2.39
     - pJ
     - at most 3 (project)
     - extracted
   * - Input-referred noise at the trip
     -
     - 4.38
     - 5.05
     - 5.79
     - mV rms
     -
     - record
   * - Timing jitter, estimated from ``.noise``
     - tt, 0.6 V
     -
     - 2.96
     -
     - ps rms
     - at most 15 (stretch)
     - extracted
   * - Photons missed or counted twice
     - every corner, 5 mismatch samples
     - 0
     - 0
     - 0
     -
     - 0
     - extracted
   * - Model against transistors, detection delay
     - 0.6 V
     - 0.8
     - 0.8
     - 5.8
     - %
     - at most 15
     - extracted

Typical is tt at 0.6 V where a row has both excess biases. The detection delay at tt misses the
specification's 0.6 ns stretch row (0.970 ns), and is 0.538 ns at 1.2 V excess. The specification
holds static power at 1.8 V and 27 C only. The rise to 18.8 uW at ff_hot was not broken down by
block.

Threshold and trim
------------------

.. image:: datasheet/threshold.png

The model bench fits the threshold curve to transistor sweeps at eight codes at each corner. The
plot and its fits (within 0.52 mV rms) are from the ``make model`` record of the two-unit follower,
which was not rerun on the four-unit follower with R_F. On this design codes 0 to 6 never trip at
tt, because the DAC's offset current I_0 lies below I_L, and the trim bench ends at code 12 there.
Circles mark the trimmed code, which the engine's search and the model's search agreed on at every
corner of that record.

.. image:: datasheet/spread.png

Before trim (code 11, the default of an untrimmed pixel next to the code 12 that trims tt without
mismatch) and after trim, at tt, from ``make spread`` (``doc/records/spread.txt``):

.. list-table::
   :header-rows: 1

   * - Set
     - Before trim
     - After trim
   * - Model, 10,000 samples
     - mean 185 mV, sigma 64.9 mV, 280 never trip
     - mean 161 mV, sigma 7.5 mV, 83 outside 115 to 185 mV, codes 1 to 24
   * - Transistors, 20 samples (drawn DAC and pair)
     - mean 165 mV, sigma 53.9 mV, 1 never trips
     - 150.9 to 175.1 mV, codes 5 to 18

The model draws I_0 - I_L (0.322 uA rms), the pair's trip (10.0 mV rms) and the DAC units (16.5 %
of 111 nA each), with the sigmas of 16 transistor samples of ``opspread``. Its sigma before trim
is 20 % above the transistors', against the 15 % the record allows, and its trimmed code (mean
12.0, sigma 3.0 codes) comes within 0.1 code of the end of the range at four sigma, against two
codes. Both are open (``signoff/pending``). The 20 transistor samples all trim inside 115 to
185 mV and keep at least 5 codes from either end. The follower's poly resistor R_F adds a term
R_F (I_T - I_L) that the model's EKV curve does not carry, so its fit to the transistor sweeps at
tt is 2.0 mV rms, against 0.7 mV before.

Re-arm
------

.. image:: datasheet/timing.png

One event at tt and 0.6 V excess (``make timing``, drawn blocks extracted). ``det`` rises about
0.9 ns after onset and the coupling switch opens, so ``pre`` no longer follows the anode. The
quench lifts the anode to vdd, the hold-off ends about 8 ns later, and ``rst`` pulls the anode to
ground in about 0.3 ns while ``pre`` relaxes without C_c. The switch closes about 0.6 ns into
``rst``, and ``rst`` falls about 1.5 ns after it rose. The second event in the picture is a photon
3 ns after ``rst`` falls.

The table gives the worst over the five corners and both excess biases, from the clean-clone
``signoff run signoff/thoquen.toml`` (drawn blocks extracted, ``coupling_switch``,
``holdoff_delay`` and ``cal_switch`` from the schematic):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range over corners
     - Worst at
     - Limit
   * - Width of ``rst`` after the hold-off
     - 1.40 to 2.58 ns
     - ss_hot
     - at most 3 ns (project)
   * - Width of the calibration-end ``rst``
     - 1.07 to 2.13 ns
     - ss_hot
     - at most 3 ns (project)
   * - Dead time, ``det`` rising to ``rst`` falling
     - 9.16 to 12.42 ns
     - fs_hot
     - at most 14 ns (project)
   * - Reset, ``rst`` rising to the anode within 50 mV of rest
     - 0.25 to 0.40 ns
     - ss_hot
     - at most 3 ns
   * - Detection delay of a photon 1 to 30 ns after ``rst`` falls, 0.6 V
     - 0.91 to 1.18 ns
     - fs_hot
     - at most 1.2 ns
   * - SPAD charge of a photon 0.6 ns into ``rst``, 0.6 / 1.2 V excess
     - up to 0.64 / 1.23 pC
     - ss_hot
     - at most 1 / 2 pC (project)
   * - SPAD charge from ``cal`` falling, with a photon 2 ns after it, 0.6 / 1.2 V excess
     - up to 0.28 / 0.56 pC
     - ss_hot
     - at most 1 / 2 pC (project)
   * - Re-arm margin of the sense node
     - 118 to 532 mV
     - ff_hot
     - at least 50 mV (project)
   * - ``pre`` above the supply, every event
     - -1.01 to -0.08 V
     - ss_cold
     - at most 0.1 V (project)

Arming after calibration
------------------------

In calibration the coupling switch is open and C_c's lower plate sits at a fifth of ``vref``. The
pair stands at its trip there, and ``pre`` rests 28 to 59 mV under the trip once armed, so when
the calibration-end ``rst`` closes the switch onto the grounded anode ``pre`` lands 12 to 36 mV
under its trip, near its armed level, and the first photons see the armed threshold. The
``calend`` bench runs the pixel out of a settled calibration with the code held, with the last bit
cleared on the edge that lowers ``cal``, and with a photon 20 ns before that edge. The figures are
from the clean-clone ``signoff run signoff/thoquen.toml`` of 91634d4 at five corners (drawn blocks
extracted, ``coupling_switch``, ``holdoff_delay`` and ``cal_switch`` from the schematic):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range over corners
     - Worst at
     - Limit
   * - Detection delay of a photon 1, 3 or 10 ns after the calibration-end ``rst`` falls, 0.6 V
     - 0.863 to 1.193 ns
     - fs_hot
     - at most 1.2 ns (project)
   * - Sense node under its trip, within 30 ns after that ``rst`` falls, 0.6 / 1.2 V excess
     - at least 85.8 / 82.2 mV
     - ff_hot
     - at least 50 mV (project)
   * - ``det`` rising without a photon after that ``rst``
     - none
     -
     - none (project)

Detection delay
---------------

.. image:: datasheet/delay.png

Lines are the model at each corner against excess bias, circles the whole pixel on transistors at
0.6 and 1.2 V excess, from the model bench (``make model``). The model collects the sense node's
charge through a transfer capacitance and the pair's static excess current, plus a fixed part for
the first stage and the output gate, with every parameter fitted to ramps on the same blocks. It
agrees with the transistors within 5.8 % at 0.6 V and 3.7 % at 1.2 V over the four corners. The
pixel bench's own figures (table above) are up to 0.03 ns longer, because they are the worst over
nine photons with the engine and the reference lines in the loop.

Count loss
----------

.. image:: datasheet/countloss.png

The SPAD is blind for 8.85 ns after onset at tt, until the reset has pulled the anode back. A photon
in the next 1.27 ns, while ``rst`` is still high, fires the SPAD but is held until ``rst`` falls,
so its detection and its own dead time start there. On one seeded train of 96 photons at 50 Mcps
the whole pixel counted 66 and the model, on the same train, 66 (``make countloss``, tt, this
design; 62 on the earlier sizes with a 5.45 ns reset window). The loss at 50 Mcps is 31.3 % on the
pixel and 30.8 % on the model. The plot was not redrawn from this record.

Hold-off
--------

.. image:: datasheet/holdoff.png

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
   * - 00
     - 3.94 ns
     - 5.09 ns
     - 4.69 ns
     - 3.42 ns
     - 4.60 ns
   * - 01 (nominal)
     - 8.17 ns
     - 9.63 ns
     - 9.31 ns
     - 7.44 ns
     - 9.41 ns
   * - 10
     - 16.7 ns
     - 18.6 ns
     - 18.7 ns
     - 15.5 ns
     - 19.0 ns
   * - 11
     - 33.5 ns
     - 36.3 ns
     - 37.1 ns
     - 30.9 ns
     - 37.1 ns

From the hold-off bench at each setting (``make holdoff``, schematic of ``holdoff_delay``). The
specification's 6 to 11 ns applies to 01. The ramp is 2, 4, 8 or 16 units of the hold-off line
on a gate-oxide capacitor, and a small comparator ends it against a reference made from the same
line. At 01 the twenty corners of the range read 7.29 to 9.63 ns, and 20 mismatch samples at tt
read 7.65 to 9.35 ns with a sigma of 0.392 ns in a separate checkout before the start-up kick
was added, and 0.412 ns in ``signoff run`` of this design (the project's aim is 0.35 ns, still open).

Calibration engine
------------------

The engine passes its self-checking Icarus bench against the model (73 cases: every final code 0
to 31, a curve whose low codes never trip, and photons at one sample of every step and in seeded
trains) with no failure, and its reset test with no unknown output. The stock sky130_fd_sc_hd
OpenROAD flow routes it (129 cells with taps) with no routing, antenna or GDS DRC violation. Its
worst slack is 0.157 ns of hold at ff -40 C 1.95 V, and its worst setup slack 1.26 ns at ss -40 C
1.60 V, against a 20 ns clock with a 5 % derate (``signoff run``).

Layout
------

The five drawn blocks, from their Magic scripts (``layout/``). The DAC is a common-centroid array
and the pair's units are interleaved in one well with dummies.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Picture
   * - ``bias_dac``
     - 855 um2
     - .. image:: layout/bias_dac.png
   * - ``bias_pair``
     - 298 um2
     - .. image:: layout/bias_pair.png
   * - ``comparator``
     - 44 um2
     - .. image:: layout/comparator.png
   * - ``quench_switch``
     - 37 um2
     - .. image:: layout/quench_switch.png
   * - ``reset_switch``
     - 62 um2
     - .. image:: layout/reset_switch.png

Open items
----------

``make -j8 -k crossings`` ran on this design (2d965b7), with the drawn blocks extracted: the trim,
hold-off, pair start-up and ``calend`` benches at the twenty corners of the range and the whole
pixel and the calibration with one photon (``calphoton``, ``calkept``) at eight crossings
(``doc/crossings.rst``). No row of these benches is missed there, except ``calkept``'s placement
rows at ss 1.62 V 125 C with the passives low and at sf 1.62 V 125 C and sf 1.98 V -40 C: there
the engine ends one code from the static search (a tie), so the photons come before another
step; the thresholds after trim stay inside the limit (149.0 to 175.6 mV over every ``calkept``
crossing run). Worst over the twenty corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over the twenty corners
     - Where
     - Limit
   * - Hold-off at 01 (schematic of ``holdoff_delay``)
     - 7.26 to 9.62 ns
     - ff 1.98 V -40 C, ss 1.62 V -40 C
     - 6 to 11 ns
   * - Threshold at code 31
     - -57.9 mV
     - fs 1.62 V 125 C
     - at most 60 mV
   * - Highest threshold over the codes
     - 261.2 mV
     - ff 1.98 V -40 C
     - at least 240 mV
   * - Detector headroom at the trip
     - 155.1 mV
     - fs 1.62 V -40 C
     - at least 150 mV
   * - Pair start-up
     - 250.7 ns
     - ff 1.98 V 125 C
     - at most 300 ns
   * - Detection delay of the first photons after calibration, 0.6 V
     - 1.170 ns
     - fs 1.62 V 125 C
     - at most 1.2 ns (project)
   * - Sense node under its trip after the calibration-end ``rst``, 0.6 and 1.2 V
     - 81.9 mV
     - ff 1.98 V 125 C
     - at least 50 mV (project)

These stand in ``signoff/pending``:

- The hold-off's sigma over 20 samples at tt, 0.412 ns against 0.35 ns (``signoff run``).
- The spread record's two checks: the model's untrimmed sigma is 20 % above the transistors'
  (at most 15 %), and its trimmed code comes within 0.1 code of the end of the range at four
  sigma (at least 2).

The fresh reading of the new pair and DAC (design review B1 and B2) found the range top only 243
to 253 mV at one whole unit of excess current at the cold corners, where no row draws mismatch
samples, and the start-up kick too strong at ff 1.98 V 125 C. Both are open.

Not run: no crossing was run under mismatch, and ``holdoff_delay``, ``cal_switch`` and
``coupling_switch`` are not drawn, so they are simulated from their schematics with estimated
wire loads. The pull of the coupling switch's compensation drives its floating plate to about
-0.55 V when S opens, at tt and ff_hot (design review D1). No clamp of ``pre`` was built: a
static clamp cannot both stay off over the detection swing and hold ``pre`` under the supply
plus 0.1 V at the cold low-supply corners within its capacitance allowance.

The plots are made by ``make datasheet`` (``doc/plots.py``) from the records in ``doc/records/`` and
the model.
