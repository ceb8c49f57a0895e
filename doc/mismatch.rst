Mismatch budget
===============

The trimmed threshold depends on I_T - I_L and on the offset of the pair, so their spread sets
how many codes the search needs on either side of its nominal code. ``make mismatch`` runs the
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
