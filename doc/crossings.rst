Crossing runs
=============

The short benches (trim, hold-off, pair start-up) were run once at all twenty combinations of the
five processes, both supply ends (1.62 and 1.98 V) and both temperature ends (-40 and 125 C),
and the whole pixel at eight of them, outside CI, with ``make -j8 -k crossings`` (corners in
``signoff/crossings/thoquen_crossings.toml``). The twenty corners are named r_PROCESS_SUPPLY_TEMP
and have resistors and capacitors high, the side that slows the pair start-up; the trim and the
hold-off do not depend on the passives. Drawn blocks are simulated from their extracted layouts,
the rest from the schematic. This file is written from the run logs by
``python3 signoff/crossings/table.py``; a cell reads "none" where the bench printed no value.

Pixel corners: ff_cold_hv (ff, 1.98 V, -40 C), ff_hot_lv (ff, 1.62 V, 125 C), ss_hot_hv (ss,
1.98 V, 125 C), sf_cold_lv (sf, 1.62 V, -40 C), fs_hot_hv (fs, 1.98 V, 125 C), fs_hot_lv (fs,
1.62 V, 125 C), ss_rc_low (ss, 1.62 V, 125 C, resistors and capacitors low), ff_rc_high (ff,
1.98 V, 125 C, resistors and capacitors high).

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
   * - r_tt_lv_cold
     - 10
     - 10
     - 162.98
     - 14.974
     - 261.32
     - 323.43
   * - r_tt_lv_hot
     - 12
     - 12
     - 155.09
     - -1.5124
     - 353.04
     - 341.64
   * - r_tt_hv_cold
     - 10
     - 10
     - 155.08
     - 12.994
     - 251.12
     - 382.29
   * - r_tt_hv_hot
     - 11
     - 11
     - 162.76
     - -4.8334
     - 336.74
     - 399.99
   * - r_ss_lv_cold
     - 10
     - 10
     - 164.93
     - 13
     - 283.15
     - 362.27
   * - r_ss_lv_hot
     - 12
     - 12
     - 161.46
     - 1.0115
     - 298.85
     - 377.95
   * - r_ss_hv_cold
     - 10
     - 10
     - 157.06
     - 12.984
     - 270.36
     - 426.42
   * - r_ss_hv_hot
     - 12
     - 12
     - 156.34
     - -0.96371
     - 290.7
     - 433.99
   * - r_ff_lv_cold
     - 10
     - 10
     - 159.64
     - 12.98
     - 243.64
     - 304.99
   * - r_ff_lv_hot
     - 10
     - 10
     - 163.9
     - -13.315
     - 336.3
     - 323.82
   * - r_ff_hv_cold
     - 10
     - 10
     - 152.25
     - 10.969
     - 233.47
     - 357.93
   * - r_ff_hv_hot
     - 9
     - 9
     - 164.44
     - -19.698
     - 286.5
     - 384.8
   * - r_sf_lv_cold
     - 10
     - 10
     - 158.99
     - 11.01
     - 287.09
     - 520.23
   * - r_sf_lv_hot
     - 11
     - 11
     - 153.11
     - -10.661
     - 305.78
     - 528.3
   * - r_sf_hv_cold
     - 10
     - 10
     - 151.6
     - 10.972
     - 264.86
     - 584.91
   * - r_sf_hv_hot
     - 10
     - 10
     - 160.93
     - -12.783
     - 280.48
     - 592.72
   * - r_fs_lv_cold
     - 14
     - 14
     - 152.97
     - 44.935
     - 290.7
     - 155.06
   * - r_fs_lv_hot
     - 16
     - 15
     - 159.44
     - 43.78
     - 422.01
     - 181.41
   * - r_fs_hv_cold
     - 12
     - 12
     - 153.16
     - 29.051
     - 267.44
     - 191.82
   * - r_fs_hv_hot
     - 14
     - 14
     - 155.46
     - 21.464
     - 393.93
     - 221.31

Rows missed at these crossings:

- r_ff_hv_cold: row dac_range_high, missed on the schematic: 233.465 mV (at least 240) at r_ff_hv_cold

holdoff
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - holdoff_ns
     - rst_width_ns
     - cal_rst_width_ns
   * - r_tt_lv_cold
     - 7.766
     - 1.5194
     - 1.3806
   * - r_tt_lv_hot
     - 8.0552
     - 2.0828
     - 1.7309
   * - r_tt_hv_cold
     - 7.673
     - 1.0377
     - 0.95921
   * - r_tt_hv_hot
     - 8.252
     - 1.6634
     - 1.2924
   * - r_ss_lv_cold
     - 8.7979
     - 1.8682
     - 1.7075
   * - r_ss_lv_hot
     - 8.4787
     - 2.5897
     - 2.1345
   * - r_ss_hv_cold
     - 8.206
     - 1.2827
     - 1.1664
   * - r_ss_hv_hot
     - 8.595
     - 2.0323
     - 1.5744
   * - r_ff_lv_cold
     - 7.0943
     - 1.2274
     - 1.1166
   * - r_ff_lv_hot
     - 7.7473
     - 1.7318
     - 1.4125
   * - r_ff_hv_cold
     - 7.2444
     - 0.85894
     - 0.78638
   * - r_ff_hv_hot
     - 7.8391
     - 1.407
     - 1.0684
   * - r_sf_lv_cold
     - 6.8055
     - 1.6062
     - 1.5661
   * - r_sf_lv_hot
     - 6.3269
     - 2.2256
     - 1.8527
   * - r_sf_hv_cold
     - 6.5372
     - 1.1072
     - 1.0477
   * - r_sf_hv_hot
     - 6.5297
     - 1.7648
     - 1.3675
   * - r_fs_lv_cold
     - 9.4123
     - 1.4551
     - 1.2931
   * - r_fs_lv_hot
     - 10.282
     - 1.9522
     - 1.6565
   * - r_fs_hv_cold
     - 9.4974
     - 0.98561
     - 0.90854
   * - r_fs_hv_hot
     - 10.304
     - 1.5765
     - 1.2439

No row of this bench is missed at these crossings.

pairstart
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
   * - r_tt_lv_cold
     - 236.8
   * - r_tt_lv_hot
     - 228
   * - r_tt_hv_cold
     - 225.09
   * - r_tt_hv_hot
     - 218.51
   * - r_ss_lv_cold
     - 237.51
   * - r_ss_lv_hot
     - 238.53
   * - r_ss_hv_cold
     - 227.28
   * - r_ss_hv_hot
     - 229.2
   * - r_ff_lv_cold
     - 231.38
   * - r_ff_lv_hot
     - 219.7
   * - r_ff_hv_cold
     - 224.04
   * - r_ff_hv_hot
     - 207.97
   * - r_sf_lv_cold
     - 295.9
   * - r_sf_lv_hot
     - 234.88
   * - r_sf_hv_cold
     - 314.24
   * - r_sf_hv_hot
     - 226.49
   * - r_fs_lv_cold
     - 230.88
   * - r_fs_lv_hot
     - 231.02
   * - r_fs_hv_cold
     - 221.61
   * - r_fs_hv_hot
     - 219.95

Rows missed at these crossings:

- r_sf_hv_cold: row pair_startup, missed: 314.241 ns (at most 300) at r_sf_hv_cold

pixel
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - count_errors
     - delay_ns
     - rearm1_delay_ns
     - quench_rise_ns
     - quench_hold_mv
     - reset_ns
     - holdoff_ns
     - rst_width_ns
     - dead_time_ns
     - rearm_margin_mv
     - pre_over_supply_v
     - event_energy_pj
     - code
     - trim_threshold_mv
   * - ff_cold_hv vex=0.6
     - 0
     - 0.8187
     - 0.77959
     - 1.0323
     - 1361.9
     - 0.19191
     - 7.2809
     - 0.84526..0.85633
     - 8.0621..8.1307
     - 360.97
     - -0.87062 and 5 more
     - 1.5481
     - none
     - none
   * - ff_cold_hv vex=1.2
     - 0
     - 0.49972
     - 0.49972
     - 0.75828
     - 762
     - 0.19222
     - 7.2792
     - 0.8446..0.85864
     - 8.0549..8.133
     - 369.82
     - -0.61791 and 5 more
     - 1.4046
     - none
     - none
   * - ff_hot_lv vex=0.6
     - 0
     - 1.0074
     - 1.0074
     - 1.302
     - 1011.9
     - 0.30201
     - 7.8577
     - 1.7161..1.7211
     - 9.4559..9.5778
     - 138.99
     - -0.68714 and 5 more
     - 1.0456
     - none
     - none
   * - ff_hot_lv vex=1.2
     - 0
     - 0.64661
     - 0.64661
     - 0.98563
     - 419.68
     - 0.3024
     - 7.8206
     - 1.7148..1.7276
     - 9.4282..9.5384
     - 143.49
     - -0.43481 and 5 more
     - 0.91566
     - none
     - none
   * - ss_hot_hv vex=0.6
     - 0
     - 1.0639
     - 1.0639
     - 1.3497
     - 1368.5
     - 0.31745
     - 8.8139
     - 2.0143..2.0225
     - 10.686..10.834
     - 284.9
     - -0.77713 and 5 more
     - 1.7026
     - none
     - none
   * - ss_hot_hv vex=1.2
     - 0
     - 0.66265
     - 0.66265
     - 0.97823
     - 778.08
     - 0.31802
     - 8.7766
     - 2.015..2.024
     - 10.638..10.796
     - 285.34
     - -0.47562 and 5 more
     - 1.5197
     - none
     - none
   * - sf_cold_lv vex=0.6
     - 0
     - 0.88496
     - 0.88496
     - 1.2529
     - 1001.8
     - 0.28607
     - 6.9315
     - 1.592..1.6143
     - 8.3895..8.5236
     - 412.47
     - -0.30227 and 5 more
     - 0.93092
     - none
     - none
   * - sf_cold_lv vex=1.2
     - 0
     - 0.6132
     - 0.6132
     - 1.0347
     - 402.22
     - 0.28618
     - 6.9021
     - 1.5903..1.6053
     - 8.3899..8.5067
     - 418.96
     - -0.039278 and 5 more
     - 0.81905
     - none
     - none
   * - fs_hot_hv vex=0.6
     - 0
     - 1.09
     - 1.09
     - 1.3486
     - 1375.4
     - 0.77743
     - 10.567
     - 1.5625..1.5697
     - 11.789..12.133
     - 241.87
     - -1.0095 and 5 more
     - 1.7032
     - none
     - none
   * - fs_hot_hv vex=1.2
     - 0
     - 0.65371
     - 0.65371
     - 0.93635
     - 779.66
     - 0.78579
     - 10.479
     - 1.5624..1.57
     - 11.73..12.049
     - 244.32
     - -0.71681 and 5 more
     - 1.5234
     - none
     - none
   * - fs_hot_lv vex=0.6
     - 0
     - 1.1544
     - 1.1544
     - 1.5408
     - 1004.5
     - 0.37205
     - 10.529
     - 1.9315..1.9395
     - 12.152..12.461
     - 245.52
     - -0.67985 and 5 more
     - 1.0621
     - none
     - none
   * - fs_hot_lv vex=1.2
     - 0
     - 0.7223
     - 0.7223
     - 1.0991
     - 417.13
     - 0.37163
     - 10.45
     - 1.9344..1.9408
     - 12.139..12.388
     - 255.33
     - -0.44731 and 5 more
     - 0.90554
     - none
     - none
   * - ss_rc_low vex=0.6
     - 0
     - 1.1569
     - 1.1569
     - 1.5847
     - 979.41
     - 0.40223
     - 8.6419
     - 2.5674..2.5746
     - 11.076..11.214
     - 296.06
     - -0.47997 and 5 more
     - 1.0287
     - none
     - none
   * - ss_rc_low vex=1.2
     - 0
     - 0.7471
     - 0.7471
     - 1.171
     - 414.93
     - 0.40184
     - 8.6542
     - 2.5673..2.5746
     - 11.098..11.225
     - 296.86
     - -0.24163 and 5 more
     - 0.8757
     - none
     - none
   * - ff_rc_high vex=0.6
     - 0
     - 0.92537
     - 0.92537
     - 1.1544
     - 1375.8
     - 0.24509
     - 7.9132
     - 1.3956..1.4035
     - 9.2111..9.3156
     - 116.47
     - -0.99566 and 5 more
     - 1.8153
     - none
     - none
   * - ff_rc_high vex=1.2
     - 0
     - 0.57882
     - 0.57882
     - 0.84387
     - 778.66
     - 0.24556
     - 7.9004
     - 1.3965..1.4031
     - 9.1619..9.2984
     - 116.99
     - -0.70927 and 5 more
     - 1.6384
     - none
     - none

No row of this bench is missed at these crossings.
