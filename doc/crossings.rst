Crossing runs
=============

Each block's shortest benches and the whole pixel were run once at the crossings of the
specification's supply and temperature ranges, outside CI, with ``make -j4 crossings`` (corners
in ``signoff/crossings/thoquen_crossings.toml``). Drawn blocks are simulated from their extracted
layouts, the rest from the schematic. This file is written from the run logs by
``python3 signoff/crossings/table.py``; a cell reads "none" where the bench printed no value.

Corners: ff_cold_hv (ff, 1.98 V, -40 C), ff_hot_lv (ff, 1.62 V, 125 C), ss_hot_hv (ss, 1.98 V,
125 C), sf_cold_lv (sf, 1.62 V, -40 C), fs_hot_hv (fs, 1.98 V, 125 C), fs_hot_lv (fs, 1.62 V,
125 C), ss_rc_low (ss, 1.62 V, 125 C, resistors and capacitors low), ff_rc_high (ff, 1.98 V,
125 C, resistors and capacitors high).

trim
----

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - code_margin
     - threshold_mv
     - threshold_low_mv
     - threshold_high_mv
     - headroom_mv
   * - ff_cold_hv
     - 8
     - 8
     - 157.13
     - 16.909
     - 258.3
     - 373.81
   * - ff_hot_lv
     - 9
     - 9
     - 155.94
     - -6.9586
     - 333.77
     - 343.37
   * - ss_hot_hv
     - 11
     - 11
     - 155
     - 7.0275
     - 321.49
     - 454.08
   * - sf_cold_lv
     - 8
     - 8
     - 161
     - 17
     - 315.73
     - 537.87
   * - fs_hot_hv
     - 13
     - 13
     - 152.83
     - 26.073
     - 366.15
     - 240.98
   * - fs_hot_lv
     - 16
     - 15
     - 151.8
     - 48.794
     - 416.75
     - 200.86
   * - ss_rc_low
     - 11
     - 11
     - 161.01
     - 9.0441
     - 331.65
     - 395.83
   * - ff_rc_high
     - 7
     - 7
     - 161.85
     - -15.55
     - 335.85
     - 403.85

No row of this bench is missed at these crossings.

holdoff
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - holdoff_ns
     - rst_width_ns
     - pup_lead_ns
   * - ff_cold_hv
     - 7.2522
     - 3.3684
     - 2.722
   * - ff_hot_lv
     - 7.7625
     - 6.2245
     - 5.0627
   * - ss_hot_hv
     - 8.6127
     - 6.9474
     - 5.6234
   * - sf_cold_lv
     - 6.8203
     - 6.8337
     - 5.5882
   * - fs_hot_hv
     - 10.325
     - 5.3426
     - 4.2996
   * - fs_hot_lv
     - 10.313
     - 7.1988
     - 5.8328
   * - ss_rc_low
     - 8.5046
     - 9.554
     - 7.7912
   * - ff_rc_high
     - 7.8509
     - 4.6395
     - 3.7442

No row of this bench is missed at these crossings.

pairstart
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
   * - ff_cold_hv
     - 199.5
   * - ff_hot_lv
     - 184.95
   * - ss_hot_hv
     - 191.69
   * - sf_cold_lv
     - 223.17
   * - fs_hot_hv
     - 183
   * - fs_hot_lv
     - 191.65
   * - ss_rc_low
     - 198.57
   * - ff_rc_high
     - 177.28

No row of this bench is missed at these crossings.

pixel
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - count_errors
     - delay_ns
     - quench_rise_ns
     - quench_hold_mv
     - reset_ns
     - holdoff_ns
     - rearm_margin_mv
     - rearm_pre_mv
     - event_energy_pj
     - code
     - trim_threshold_mv
   * - ff_cold_hv vex=0.6
     - 0
     - 0.87032
     - 1.0782
     - 1358.5
     - 0.26298
     - 7.3385
     - 309.19
     - 85.979
     - 2.0457
     - 8
     - 157.67
   * - ff_cold_hv vex=1.2
     - 0
     - 0.4703
     - 0.73599
     - 758.92
     - 0.26288
     - 7.3273
     - 309.94
     - 85.591
     - 1.8986
     - 8
     - 157.67
   * - ff_hot_lv vex=0.6
     - 0
     - 0.99981
     - 1.3572
     - 977.52
     - 0.54984
     - 7.7946
     - 112.37
     - 69.665
     - 1.5409
     - 9
     - 155.07
   * - ff_hot_lv vex=1.2
     - 0
     - 0.5618
     - 0.91587
     - 377.08
     - 0.549
     - 7.0481
     - 119.18
     - 68.991
     - 1.368
     - 8
     - 155.07
   * - ss_hot_hv vex=0.6
     - 0
     - 1.1019
     - 1.4319
     - 1319.4
     - 0.84527
     - 8.4653
     - 249.54
     - 89.766
     - 2.4422
     - 9
     - 153.66
   * - ss_hot_hv vex=1.2
     - 0
     - 0.6031
     - 0.91756
     - 762.49
     - 0.84518
     - 8.1141
     - 252.3
     - 87.651
     - 2.2252
     - 9
     - 153.65
   * - sf_cold_lv vex=0.6
     - 0
     - 0.91245
     - 1.2952
     - 860.56
     - 0.33809
     - 6.8594
     - 406.4
     - 25.434
     - 1.2638
     - 8
     - 160.84
   * - sf_cold_lv vex=1.2
     - 0
     - 0.54814
     - 1.0451
     - 377.16
     - 0.33859
     - 6.7663
     - 406.91
     - 25.469
     - 1.1166
     - 8
     - 160.85
   * - fs_hot_hv vex=0.6
     - 0
     - 1.2287
     - 1.5316
     - 1352.7
     - 0.70226
     - 10.403
     - 184.58
     - 123.64
     - 2.47
     - 11
     - 152.6
   * - fs_hot_hv vex=1.2
     - 0
     - 0.59717
     - 0.87389
     - 771
     - 0.70098
     - 10.296
     - 185.38
     - 124.13
     - 2.2549
     - 11
     - 152.6
   * - fs_hot_lv vex=0.6
     - 0
     - 1.5293
     - 2.0178
     - 754.32
     - 0.77298
     - 10.464
     - 213.8
     - 75.559
     - 1.6005
     - 15
     - 151.39
   * - fs_hot_lv vex=1.2
     - 0
     - 0.63567
     - 1.0239
     - 409.64
     - 0.78194
     - 10.377
     - 234.07
     - 78.84
     - 1.4018
     - 11
     - 151.39
   * - ss_rc_low vex=0.6
     - 0
     - 1.3687
     - 1.8932
     - 737.53
     - 0.74328
     - 7.9859
     - 285.48
     - 34.855
     - 1.5412
     - 11
     - 160.56
   * - ss_rc_low vex=1.2
     - 0
     - 0.66158
     - 1.1162
     - 400.86
     - 0.74487
     - 7.8539
     - 294.15
     - 35.654
     - 1.3437
     - 9
     - 160.57
   * - ff_rc_high vex=0.6
     - 0
     - 0.90921
     - 1.1466
     - 1327.9
     - 0.66139
     - 7.8537
     - 40.776
     - 139.88
     - 2.4429
     - 7
     - 160.67
   * - ff_rc_high vex=1.2
     - 0
     - 0.51434
     - 0.7828
     - 724.94
     - 0.6613
     - 7.6532
     - 40.605
     - 140.36
     - 2.2673
     - 7
     - 160.67

Rows missed at these crossings:

- fs_hot_hv: row detect_delay, missed on the schematic: 1.22871 ns (at most 1.2) at fs_hot_hv vex=0.6; 2 values from 0.59717 to 1.2287, 1 outside
- fs_hot_lv: row detect_delay, missed on the schematic: 1.52928 ns (at most 1.2) at fs_hot_lv vex=0.6; 2 values from 0.63567 to 1.5293, 1 outside
- ss_rc_low: row detect_delay, missed on the schematic: 1.36871 ns (at most 1.2) at ss_rc_low vex=0.6; 2 values from 0.66158 to 1.3687, 1 outside
- ff_rc_high: row rearm_margin, missed on the schematic: 40.6052 mV (at least 50) at ff_rc_high vex=1.2; 2 values from 40.605 to 40.776, 2 outside
