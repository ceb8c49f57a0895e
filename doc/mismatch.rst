Mismatch budget
===============

The trimmed threshold depends on I_T - I_L and on the offset of the pair, so their spread sets
how many codes the search needs on either side of its nominal code. The hold-off depends on its
ramp current, its ramp capacitance and the level at which its comparator trips. ``make mismatch``
runs the bench ``opspread`` on 16 fixed seeds at tt (``signoff/records/mismatch.toml``), with the
drawn ``bias_dac`` and ``bias_pair`` extracted and ``holdoff_delay`` as a schematic. It prints the
sink current I_L, the offset current I_0 at code 0, the unit step, the pair's trip with ideal
currents (5 uA into ``pre``, 4.4 uA out of the detector), and the hold-off's terms at setting 01.
The figures below are from the ``make spread`` run of the four-unit follower with R_F and the
gate-selected hold-off (``doc/records/spread.txt``).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Sigma over 16 seeds
     - Effect
   * - I_L (about 4.8 uA)
     - 0.368 uA
     -
   * - I_0 (about 4.3 uA)
     - 0.206 uA
     -
   * - I_0 - I_L
     - 0.322 uA
     - about 2.9 codes of 111 nA
   * - unit step
     - 18.3 nA (17 %)
     -
   * - pair trip
     - 10.0 mV
     - about 0.6 code (about 18 mV a code near 150 mV)
   * - hold-off ramp current (about 2.5 uA)
     - 0.168 uA (6.7 %)
     -
   * - hold-off ramp capacitance (about 22.4 fF)
     - 0.14 fF (0.6 %)
     -
   * - hold-off trip (about 830 mV)
     - 20.8 mV (2.5 %)
     -
   * - hold-off ramp time (about 7.6 ns)
     - 0.371 ns
     - most of the hold-off's 0.39 to 0.41 ns on 20 samples

The four follower units halve the pair's offset in codes. I_0 - I_L spreads more on these 16
seeds than on the last run of the same bench (0.16 uA), with the same units. Over 100 seeds of a
copy of the same configuration (run in a separate checkout, not a record) it read 0.220 uA on the
two-unit follower and 0.255 uA on this design, and the pair 14.9 and 12.1 mV, so the 16-seed
figures are a high draw for I_0 - I_L and a low one for the pair. The 20 trim samples and the model's 10,000 give the trimmed code
directly, and the spread record prints both (``make spread``). The hold-off's current still
comes through a single NMOS unit and a two-unit PMOS diode in the hold-off line of ``bias_dac``,
which is where its remaining spread sits.

Growth budget for the next work
-------------------------------

The hold-off and trim yields at four sigma need better matched devices in ``bias_dac`` and
``holdoff_delay``. We budget their growth here, before the detection path is sized, so that the
path is sized against the capacitance it will carry.

- Trim code. The corners put the trimmed code between 8 (ff_hot) and 16 (fs_hot). Two codes from
  either end at four sigma then asks for a spread of about 1.5 codes rms, against about 2.3 codes
  from I_0 - I_L and the pair today. That is a factor of about 1.5 in sigma, so about 2.3 times
  the gate area of the offset, feeder, diode and sink units and of the pair.
- The DAC, feeder and sink units grow in length, not in width. A longer unit at the same current
  runs at a larger overdrive, which also helps current matching, and its drain area on ``pre`` and
  ``sense`` stays as it is. The gate load on ``iref`` grows with the length, so the pair start-up
  (300 ns) is the row to watch when these units are redrawn.
- The pair's units set the threshold's V_T cancellation and stay at 0.5/0.6. Their offset is
  budgeted with the trim code above.
- Hold-off. Its sigma of 0.76 ns must fall to 0.35 ns. The ramp current comes through mirrors near
  weak inversion, so the fix is larger mirror devices in strong inversion and a trip device sized
  against its spread. None of these devices sits on ``anode``, ``pre`` or ``sense``, so the hold-off
  growth needs no allowance on the detection path.

Floorplan sketch
----------------

The pixel is laid out with the anode's devices in one column next to the SPAD's contact, the
pair between them and the DAC, and the hold-off logic in the corner away from the anode. The
footprints are the drawn blocks' areas, and estimates for the two blocks not drawn yet.

.. code-block:: text

      SPAD contact (anode)
      |
      +----------+------------+-------------------------+
      | quench   | comparator |                         |
      | 40 um2   | 45 um2     |   bias_pair             |
      +----------+------------+   C_c 14 x 14 um        |
      | reset    | cal_switch |   about 350 um2         |
      | 65 um2   | 15 um2     |                         |
      +----------+------------+-------------------------+
      | holdoff_delay         |   bias_dac              |
      | about 300 um2         |   common centroid       |
      |                       |   about 900 um2         |
      +-----------------------+-------------------------+

      about 45 x 45 um

Allowances
----------

The wires between blocks are not drawn yet. Each allowance below is the wire from the sketch
plus the growth above, and stands in ``circuits/pixel.sp`` as a capacitor to vss. The detection
path is sized against them.

.. list-table::
   :header-rows: 1

   * - Net
     - Wire in the sketch
     - Growth
     - Allowance
   * - ``anode``
     - about 25 um of metal2 joining the quench, reset and calibration switches, C_c and the
       SPAD contact, about 3 fF
     - the calibration switch drawn, the SPAD contact's via stack
     - 10 fF
   * - ``pre``
     - about 8 um from the DAC's output to C_c, about 1 fF
     - none from longer DAC units, margin for the redrawn array
     - 6 fF
   * - ``sense``
     - about 15 um from the sink units to the pair and the comparator, about 1.5 fF
     - none from longer sink units
     - 3 fF

The extracted wiring inside each drawn block comes on top of these.
