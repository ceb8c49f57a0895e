Crossing runs
=============

The short benches (trim, hold-off, pair start-up) were run once at all twenty combinations of the
five processes, both supply ends (1.62 and 1.98 V) and both temperature ends (-40 and 125 C),
and the whole pixel and the calibration with one photon (``calphoton``) at eight of them, outside
CI, with ``make -j8 -k crossings`` (corners in ``signoff/crossings/thoquen_crossings.toml``). The
twenty corners are named r_PROCESS_SUPPLY_TEMP and have resistors and capacitors high, the side
that slows the pair start-up; the trim and the hold-off do not depend on the passives. Drawn blocks
are simulated from their extracted layouts, the rest from the schematic. This file is written from
the run logs by ``python3 signoff/crossings/table.py``; a cell reads "none" where the bench printed
no value.

Corners of the whole-pixel benches: ff_cold_hv (ff, 1.98 V, -40 C), ff_hot_lv (ff, 1.62 V, 125 C),
ss_hot_hv (ss, 1.98 V, 125 C), sf_cold_lv (sf, 1.62 V, -40 C), fs_hot_hv (fs, 1.98 V, 125 C),
fs_hot_lv (fs, 1.62 V, 125 C), ss_rc_low (ss, 1.62 V, 125 C, resistors and capacitors low),
ff_rc_high (ff, 1.98 V, 125 C, resistors and capacitors high).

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
     - 11
     - 11
     - 155.1
     - -95.007
     - 290.94
     - 330.06
   * - r_tt_lv_hot
     - 12
     - 12
     - 161.95
     - -117.09
     - 389.51
     - 341.87
   * - r_tt_hv_cold
     - 10
     - 10
     - 168.83
     - -99.015
     - 279.54
     - 376.11
   * - r_tt_hv_hot
     - 12
     - 12
     - 153.3
     - -122.86
     - 372.57
     - 400.97
   * - r_ss_lv_cold
     - 11
     - 11
     - 159
     - -89
     - 312.96
     - 366.72
   * - r_ss_lv_hot
     - 13
     - 13
     - 152.99
     - -104.95
     - 334.87
     - 374.85
   * - r_ss_hv_cold
     - 11
     - 11
     - 151.2
     - -92.931
     - 299.22
     - 425.85
   * - r_ss_hv_hot
     - 12
     - 12
     - 166.1
     - -108.95
     - 325.71
     - 435.2
   * - r_ff_lv_cold
     - 11
     - 11
     - 151.09
     - -104.61
     - 272.03
     - 303.55
   * - r_ff_lv_hot
     - 11
     - 11
     - 154.35
     - -140.58
     - 372.8
     - 323.81
   * - r_ff_hv_cold
     - 10
     - 10
     - 162.86
     - -108.93
     - 261.15
     - 357.65
   * - r_ff_hv_hot
     - 10
     - 10
     - 156.52
     - -152.39
     - 321.67
     - 384.8
   * - r_sf_lv_cold
     - 11
     - 11
     - 152.2
     - -99.008
     - 315.12
     - 522.58
   * - r_sf_lv_hot
     - 11
     - 11
     - 162.86
     - -132.6
     - 341.48
     - 528.15
   * - r_sf_hv_cold
     - 10
     - 10
     - 165.32
     - -102.99
     - 292.89
     - 585.03
   * - r_sf_hv_hot
     - 11
     - 11
     - 152.71
     - -138.32
     - 314.89
     - 592.85
   * - r_fs_lv_cold
     - 13
     - 13
     - 161.03
     - -60.176
     - 319.67
     - 155.09
   * - r_fs_lv_hot
     - 15
     - 15
     - 165.34
     - -57.871
     - 459.31
     - 181.37
   * - r_fs_hv_cold
     - 12
     - 12
     - 155.21
     - -78.734
     - 296.02
     - 191.85
   * - r_fs_hv_hot
     - 14
     - 14
     - 154.55
     - -83.047
     - 430.41
     - 221.27

No row of this bench is missed at these crossings.

holdoff
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - holdoff_ns
     - rst_width_ns
     - cal_rst_width_ns
   * - r_tt_lv_cold
     - 8.7638
     - 1.5192
     - 1.3806
   * - r_tt_lv_hot
     - 8.5067
     - 2.0823
     - 1.7309
   * - r_tt_hv_cold
     - 7.8211
     - 1.0375
     - 0.9592
   * - r_tt_hv_hot
     - 7.7654
     - 1.6631
     - 1.2924
   * - r_ss_lv_cold
     - 9.6264
     - 1.8678
     - 1.7075
   * - r_ss_lv_hot
     - 9.3148
     - 2.5892
     - 2.1345
   * - r_ss_hv_cold
     - 8.4371
     - 1.2824
     - 1.1664
   * - r_ss_hv_hot
     - 8.3723
     - 2.032
     - 1.5744
   * - r_ff_lv_cold
     - 8.0648
     - 1.2271
     - 1.1166
   * - r_ff_lv_hot
     - 8.0411
     - 1.7314
     - 1.4125
   * - r_ff_hv_cold
     - 7.2664
     - 0.85857
     - 0.78637
   * - r_ff_hv_hot
     - 7.4359
     - 1.4067
     - 1.0684
   * - r_sf_lv_cold
     - 8.5316
     - 1.6058
     - 1.5661
   * - r_sf_lv_hot
     - 8.0777
     - 2.225
     - 1.8527
   * - r_sf_hv_cold
     - 7.6169
     - 1.1069
     - 1.0477
   * - r_sf_hv_hot
     - 7.3707
     - 1.7644
     - 1.3675
   * - r_fs_lv_cold
     - 9.0916
     - 1.4546
     - 1.2931
   * - r_fs_lv_hot
     - 9.4093
     - 1.9517
     - 1.6565
   * - r_fs_hv_cold
     - 8.0945
     - 0.98531
     - 0.90854
   * - r_fs_hv_hot
     - 8.5922
     - 1.5762
     - 1.2439

No row of this bench is missed at these crossings.

pairstart
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
   * - r_tt_lv_cold
     - 206.79
   * - r_tt_lv_hot
     - 199.19
   * - r_tt_hv_cold
     - 204.4
   * - r_tt_hv_hot
     - 201.83
   * - r_ss_lv_cold
     - 219.69
   * - r_ss_lv_hot
     - 214.25
   * - r_ss_hv_cold
     - 215.05
   * - r_ss_hv_hot
     - 216.08
   * - r_ff_lv_cold
     - 195.1
   * - r_ff_lv_hot
     - 183.14
   * - r_ff_hv_cold
     - 193.4
   * - r_ff_hv_hot
     - 195.19
   * - r_sf_lv_cold
     - 224.33
   * - r_sf_lv_hot
     - 214.54
   * - r_sf_hv_cold
     - 221.49
   * - r_sf_hv_hot
     - 215.29
   * - r_fs_lv_cold
     - 187.03
   * - r_fs_lv_hot
     - 170.66
   * - r_fs_hv_cold
     - 186.16
   * - r_fs_hv_hot
     - 182.46

No row of this bench is missed at these crossings.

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
     - 0.78376
     - 0.74991
     - 1.0002
     - 1362.6
     - 0.19435
     - 7.3254
     - 0.8444..0.86072
     - 8.061..8.2097
     - 321.32
     - -0.862 and 5 more
     - 2.0907
     - none
     - none
   * - ff_cold_hv vex=1.2
     - 0
     - 0.48855
     - 0.48855
     - 0.74927
     - 762.56
     - 0.19486
     - 7.3121
     - 0.8433..0.86044
     - 8.0627..8.204
     - 345.77
     - -0.61938 and 5 more
     - 1.9467
     - none
     - none
   * - ff_hot_lv vex=0.6
     - 0
     - 0.97177
     - 0.97177
     - 1.2658
     - 1013.2
     - 0.30778
     - 8.1055
     - 1.7171..1.7272
     - 9.7472..9.8245
     - 113.78
     - -0.67842 and 5 more
     - 1.511
     - none
     - none
   * - ff_hot_lv vex=1.2
     - 0
     - 0.6567
     - 0.6567
     - 0.99968
     - 419.81
     - 0.30804
     - 8.0903
     - 1.7189..1.7246
     - 9.7251..9.8139
     - 134.26
     - -0.4375 and 5 more
     - 1.3828
     - none
     - none
   * - ss_hot_hv vex=0.6
     - 0
     - 1.0208
     - 1.0208
     - 1.3074
     - 1370
     - 0.32204
     - 8.5464
     - 2.0145..2.0221
     - 10.393..10.61
     - 240.41
     - -0.76554 and 5 more
     - 2.4657
     - none
     - none
   * - ss_hot_hv vex=1.2
     - 0
     - 0.65811
     - 0.65811
     - 0.97507
     - 778.61
     - 0.32227
     - 8.5632
     - 2.0164..2.0235
     - 10.397..10.643
     - 242.93
     - -0.47279 and 5 more
     - 2.2812
     - none
     - none
   * - sf_cold_lv vex=0.6
     - 0
     - 0.86852
     - 0.86852
     - 1.2386
     - 1000.6
     - 0.28958
     - 8.5569
     - 1.593..1.608
     - 10.074..10.164
     - 383.33
     - -0.2954 and 5 more
     - 1.3252
     - none
     - none
   * - sf_cold_lv vex=1.2
     - 0
     - 0.61252
     - 0.61252
     - 1.039
     - 402.79
     - 0.28918
     - 8.5407
     - 1.5918..1.605
     - 10.041..10.139
     - 397.4
     - -0.041354 and 5 more
     - 1.2111
     - none
     - none
   * - fs_hot_hv vex=0.6
     - 0
     - 1.084
     - 1.084
     - 1.3427
     - 1375.4
     - 0.77137
     - 8.6573
     - 1.5634..1.5692
     - 10.152..10.254
     - 217.97
     - -1.0055 and 5 more
     - 2.4041
     - none
     - none
   * - fs_hot_hv vex=1.2
     - 0
     - 0.65965
     - 0.65965
     - 0.94356
     - 779.7
     - 0.79007
     - 8.6691
     - 1.5629..1.5677
     - 10.168..10.292
     - 225.6
     - -0.71822 and 5 more
     - 2.2263
     - none
     - none
   * - fs_hot_lv vex=0.6
     - 0
     - 1.1223
     - 1.1223
     - 1.4939
     - 1007.7
     - 0.37411
     - 9.5097
     - 1.9314..1.9425
     - 11.35..11.446
     - 213.97
     - -0.67266 and 5 more
     - 1.527
     - none
     - none
   * - fs_hot_lv vex=1.2
     - 0
     - 0.72222
     - 0.72222
     - 1.1013
     - 417.17
     - 0.37706
     - 9.4967
     - 1.9319..1.9392
     - 11.299..11.432
     - 227.68
     - -0.44576 and 5 more
     - 1.3761
     - none
     - none
   * - ss_rc_low vex=0.6
     - 0
     - 1.1234
     - 1.1234
     - 1.5492
     - 983.46
     - 0.41038
     - 9.4422
     - 2.5661..2.5738
     - 11.923..12.016
     - 270.31
     - -0.47328 and 5 more
     - 1.5364
     - none
     - none
   * - ss_rc_low vex=1.2
     - 0
     - 0.76115
     - 0.76115
     - 1.1889
     - 414.98
     - 0.40961
     - 9.4356
     - 2.5638..2.574
     - 11.928..12.005
     - 281.57
     - -0.24336 and 5 more
     - 1.3931
     - none
     - none
   * - ff_rc_high vex=0.6
     - 0
     - 0.9024
     - 0.9024
     - 1.1316
     - 1376.1
     - 0.2483
     - 7.4682
     - 1.3965..1.4013
     - 8.8249..8.8688
     - 88.105
     - -0.9881 and 5 more
     - 2.4951
     - none
     - none
   * - ff_rc_high vex=1.2
     - 0
     - 0.57409
     - 0.57409
     - 0.84259
     - 778.78
     - 0.24876
     - 7.4529
     - 1.3981..1.4029
     - 8.8188..8.8788
     - 89.466
     - -0.70883 and 5 more
     - 2.3182
     - none
     - none

No row of this bench is missed at these crossings.

calphoton
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - code_shift
     - threshold_mv
     - photon_lead_ns
   * - ff_cold_hv vex=0.6
     - 11
     - 0
     - 151.36..151.36
     - 7.6987..8
   * - ff_hot_lv vex=0.6
     - 11
     - 0
     - 165.17
     - 7.6559..8
   * - ss_hot_hv vex=0.6
     - 12
     - 0
     - 161.02..161.03
     - 7.9137..8
   * - sf_cold_lv vex=0.6
     - 11
     - 0
     - 154.8..154.8
     - 7.9731..8
   * - fs_hot_hv vex=0.6
     - 14
     - 0
     - 160.92
     - 7.9501..8
   * - fs_hot_lv vex=0.6
     - 16
     - 0
     - 157.22..157.22
     - 7.8984..8
   * - ss_rc_low vex=0.6
     - 14
     - 0
     - 147.65..147.65
     - 7.702..8
   * - ff_rc_high vex=0.6
     - 10
     - 0
     - 154.25..154.25
     - 7.9027..8

No row of this bench is missed at these crossings.
