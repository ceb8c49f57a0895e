Mismatch budget
===============

The trimmed threshold depends on I_T - I_L and on the offset of the pair, so their spread sets
how many codes the search needs on either side of its nominal code. The table below is from the
sizes before the detection path was resized for fs_hot (three detector units, 36 offset units,
8 sink units). ``make mismatch`` runs the
bench ``opspread`` on 16 fixed seeds at tt (``signoff/records/mismatch.toml``), with the drawn
``bias_dac`` and ``bias_pair`` extracted. It prints the sink current I_L, the offset current
I_0 at code 0, the unit step, and the pair's trip with ideal currents (5 uA into ``pre``, 4.4 uA
out of the detector).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Sigma over 16 seeds
     - In codes of 111 nA
   * - I_L (4.4 uA)
     - 0.32 uA
     -
   * - I_0 (4.0 uA)
     - 0.23 uA
     -
   * - I_0 - I_L
     - 0.22 uA
     - 2.0
   * - unit step
     - 14 nA (13 %)
     -
   * - pair trip
     - 13.8 mV
     - about 1.2 (about 12 mV a code near 150 mV)

The two add to about 2.3 codes rms. The twenty trim samples of ``signoff run`` at tt land at
codes 7 to 18 (nominal 10), about 3 codes rms, with 151 to 163 mV after trim. The corners put the
nominal code at 7 to 11 and the crossings at 8 to 16, so at least 7 codes remain at either end
at every corner, and the trim only fails beyond about 3 sigma of the I_0 - I_L and pair spread at
the worst crossing.

Most of the I_L spread comes from the ten PMOS feeder units (pfet_01v8 0.5/1), which were moved
from L 2 to L 1 to halve the gate load on ``iref`` for the pair start-up. With L 2 the same run
on the schematic gave 0.29 uA for I_L and 0.21 uA for I_0 - I_L.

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
