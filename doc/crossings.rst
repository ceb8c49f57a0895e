Crossing runs
=============

The short benches (trim, hold-off, pair start-up and ``calend``, the first photons after
calibration) were run once at all twenty combinations of the five processes, both supply ends
(1.62 and 1.98 V) and both temperature ends (-40 and 125 C), and the whole pixel and the
calibration with one photon (``calphoton``, and ``calkept`` at 0.6 and 1.2 V excess) at eight of
them, outside CI, with ``make -j8 -k crossings`` (corners in
``signoff/crossings/thoquen_crossings.toml``). ``calkept`` also runs each of these corners at
1.62 V and 125 C and at 1.98 V, the supply and temperature of its rows at tt and ss_hot; those
runs are not in its table, and a row they miss is listed under it. The twenty corners are
named r_PROCESS_SUPPLY_TEMP and have resistors and capacitors high, the side that slows the pair
start-up; the trim and the hold-off do not depend on the passives. ``calend`` runs at 0.6 and
1.2 V excess. Drawn blocks are simulated from their extracted layouts, the rest from the
schematic. This file is written from the run logs by ``python3 signoff/crossings/table.py``; a
cell reads "none" where the bench printed no value.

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
     - 8.7622
     - 1.5192
     - 1.3826
   * - r_tt_lv_hot
     - 8.5057
     - 2.0823
     - 1.7332
   * - r_tt_hv_cold
     - 7.816
     - 1.0374
     - 0.96128
   * - r_tt_hv_hot
     - 7.7649
     - 1.6631
     - 1.2945
   * - r_ss_lv_cold
     - 9.624
     - 1.8678
     - 1.71
   * - r_ss_lv_hot
     - 9.3135
     - 2.5892
     - 2.1369
   * - r_ss_hv_cold
     - 8.4379
     - 1.2824
     - 1.1683
   * - r_ss_hv_hot
     - 8.3717
     - 2.0319
     - 1.5765
   * - r_ff_lv_cold
     - 8.065
     - 1.2272
     - 1.1188
   * - r_ff_lv_hot
     - 8.0404
     - 1.7314
     - 1.4146
   * - r_ff_hv_cold
     - 7.2643
     - 0.85863
     - 0.78817
   * - r_ff_hv_hot
     - 7.4345
     - 1.4067
     - 1.0701
   * - r_sf_lv_cold
     - 8.5291
     - 1.606
     - 1.5685
   * - r_sf_lv_hot
     - 8.0768
     - 2.225
     - 1.8551
   * - r_sf_hv_cold
     - 7.6172
     - 1.1068
     - 1.0497
   * - r_sf_hv_hot
     - 7.37
     - 1.7644
     - 1.3697
   * - r_fs_lv_cold
     - 9.0896
     - 1.4546
     - 1.295
   * - r_fs_lv_hot
     - 9.4082
     - 1.9517
     - 1.6585
   * - r_fs_hv_cold
     - 8.0929
     - 0.98542
     - 0.91012
   * - r_fs_hv_hot
     - 8.592
     - 1.5762
     - 1.2458

No row of this bench is missed at these crossings.

pairstart
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
   * - r_tt_lv_cold
     - 164.15
   * - r_tt_lv_hot
     - 171.71
   * - r_tt_hv_cold
     - 215.76
   * - r_tt_hv_hot
     - 239.78
   * - r_ss_lv_cold
     - 196.68
   * - r_ss_lv_hot
     - 204.19
   * - r_ss_hv_cold
     - 201.33
   * - r_ss_hv_hot
     - 215.16
   * - r_ff_lv_cold
     - 195.82
   * - r_ff_lv_hot
     - 215.63
   * - r_ff_hv_cold
     - 227.47
   * - r_ff_hv_hot
     - 250.73
   * - r_sf_lv_cold
     - 204.84
   * - r_sf_lv_hot
     - 207.13
   * - r_sf_hv_cold
     - 208.17
   * - r_sf_hv_hot
     - 231.94
   * - r_fs_lv_cold
     - 190.58
   * - r_fs_lv_hot
     - 193.5
   * - r_fs_hv_cold
     - 224.82
   * - r_fs_hv_hot
     - 245.72

No row of this bench is missed at these crossings.

calend
------

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - delay_ns
     - sense_margin_mv
     - pre_under_trip_mv
     - false_rises
   * - r_tt_lv_cold vex=0.6
     - 11
     - 0.85902..0.9272
     - 394.53
     - 10.808..13.934
     - 0
   * - r_tt_lv_cold vex=1.2
     - 11
     - 0.57897..0.61377
     - 390.39
     - 8.3625..13.934
     - 0
   * - r_tt_lv_hot vex=0.6
     - 12
     - 0.95269..1.0845
     - 163.87
     - 15.715..21.748
     - 0
   * - r_tt_lv_hot vex=1.2
     - 12
     - 0.6266..0.69139
     - 160.52
     - 12.041..21.748
     - 0
   * - r_tt_hv_cold vex=0.6
     - 10
     - 0.8033..0.87532
     - 393.01
     - 4.3405..9.9873
     - 0
   * - r_tt_hv_cold vex=1.2
     - 10
     - 0.52224..0.55834
     - 391.36
     - 4.3405..9.9873
     - 0
   * - r_tt_hv_hot vex=0.6
     - 12
     - 0.88915..1.023
     - 149.97
     - 5.2817..10.444
     - 0
   * - r_tt_hv_hot vex=1.2
     - 12
     - 0.5786..0.64271
     - 146.08
     - 1.7397..10.444
     - 0
   * - r_ss_lv_cold vex=0.6
     - 11
     - 0.94413..1.018
     - 451.9
     - 12.704..15.791
     - 0
   * - r_ss_lv_cold vex=1.2
     - 11
     - 0.64597..0.68444
     - 448.89
     - 10.797..15.791
     - 0
   * - r_ss_lv_hot vex=0.6
     - 13
     - 1.0166..1.1556
     - 213.27
     - 14.045..21.475
     - 0
   * - r_ss_lv_hot vex=1.2
     - 13
     - 0.67614..0.74652
     - 209.79
     - 10.432..21.475
     - 0
   * - r_ss_hv_cold vex=0.6
     - 11
     - 0.85555..0.93281
     - 437.72
     - 4.0693..6.4341
     - 0
   * - r_ss_hv_cold vex=1.2
     - 11
     - 0.56464..0.60366
     - 434.74
     - 2.5735..6.4341
     - 0
   * - r_ss_hv_hot vex=0.6
     - 12
     - 0.97347..1.1151
     - 213.72
     - 12.092..16.989
     - 0
   * - r_ss_hv_hot vex=1.2
     - 12
     - 0.63171..0.70076
     - 210.94
     - 9.1151..16.989
     - 0
   * - r_ff_lv_cold vex=0.6
     - 11
     - 0.78738..0.85112
     - 325.69
     - 8.4114..11.59
     - 0
   * - r_ff_lv_cold vex=1.2
     - 11
     - 0.52644..0.55824
     - 320.57
     - 5.5254..11.59
     - 0
   * - r_ff_lv_hot vex=0.6
     - 11
     - 0.89243..1.0135
     - 94.507
     - 9.2813..14.344
     - 0
   * - r_ff_lv_hot vex=1.2
     - 11
     - 0.58472..0.64502
     - 90.942
     - 5.5917..14.344
     - 0
   * - r_ff_hv_cold vex=0.6
     - 10
     - 0.7387..0.80859
     - 319.66
     - 1.0287..7.7786
     - 0
   * - r_ff_hv_cold vex=1.2
     - 10
     - 0.48067..0.51478
     - 317.68
     - 1.0287..7.7786
     - 0
   * - r_ff_hv_hot vex=0.6
     - 10
     - 0.84574..0.967
     - 84.912
     - -0.61909..2.7121
     - 0
   * - r_ff_hv_hot vex=1.2
     - 10
     - 0.54656..0.60547
     - 81.95
     - -3.1643..2.7121
     - 0
   * - r_sf_lv_cold vex=0.6
     - 11
     - 0.84804..0.91685
     - 347.55
     - 14.657..16.793
     - 0
   * - r_sf_lv_cold vex=1.2
     - 11
     - 0.59747..0.63302
     - 344.82
     - 13.25..16.793
     - 0
   * - r_sf_lv_hot vex=0.6
     - 11
     - 0.90643..1.0323
     - 120.94
     - 17.591..21.31
     - 0
   * - r_sf_lv_hot vex=1.2
     - 11
     - 0.61609..0.67912
     - 118.86
     - 15.559..21.31
     - 0
   * - r_sf_hv_cold vex=0.6
     - 10
     - 0.7839..0.8576
     - 341.73
     - 7.6949..12.313
     - 0
   * - r_sf_hv_cold vex=1.2
     - 10
     - 0.52829..0.5668
     - 340.45
     - 7.6949..12.313
     - 0
   * - r_sf_hv_hot vex=0.6
     - 11
     - 0.85515..0.985
     - 106.81
     - 8.6207..11.836
     - 0
   * - r_sf_hv_hot vex=1.2
     - 11
     - 0.57356..0.63801
     - 104.32
     - 6.4861..11.836
     - 0
   * - r_fs_lv_cold vex=0.6
     - 13
     - 0.8988..0.96616
     - 401.4
     - 10.918..18.408
     - 0
   * - r_fs_lv_cold vex=1.2
     - 13
     - 0.57695..0.61269
     - 384.39
     - 4.504..18.408
     - 0
   * - r_fs_lv_hot vex=0.6
     - 15
     - 1.05..1.1703
     - 179.6
     - 18.188..30.463
     - 0
   * - r_fs_lv_hot vex=1.2
     - 15
     - 0.65226..0.71481
     - 169.44
     - 10.037..30.463
     - 0
   * - r_fs_hv_cold vex=0.6
     - 12
     - 0.83528..0.91386
     - 410.07
     - -4.2982..5.1895
     - 0
   * - r_fs_hv_cold vex=1.2
     - 12
     - 0.52434..0.56213
     - 402.17
     - -4.2982..5.1895
     - 0
   * - r_fs_hv_hot vex=0.6
     - 14
     - 0.9751..1.1101
     - 178.32
     - 2.1797..11.813
     - 0
   * - r_fs_hv_hot vex=1.2
     - 14
     - 0.60386..0.66755
     - 169.32
     - -5.0897..11.813
     - 0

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
     - 0.78213
     - 0.74758
     - 0.99891
     - 1362.5
     - 0.19395
     - 7.2873
     - 0.84839..0.85706
     - 8.0547..8.1813
     - 320.9
     - -0.86268 and 5 more
     - 2.0816
     - none
     - none
   * - ff_cold_hv vex=1.2
     - 0
     - 0.49667
     - 0.49667
     - 0.75835
     - 762.52
     - 0.1952
     - 7.318
     - 0.84522..0.85988
     - 8.0774..8.1702
     - 352.52
     - -0.61999 and 5 more
     - 1.9444
     - none
     - none
   * - ff_hot_lv vex=0.6
     - 0
     - 0.96969
     - 0.96969
     - 1.2626
     - 1013.4
     - 0.30642
     - 8.0878
     - 1.7182..1.7293
     - 9.7421..9.8123
     - 113.86
     - -0.67886 and 5 more
     - 1.5083
     - none
     - none
   * - ff_hot_lv vex=1.2
     - 0
     - 0.64111
     - 0.64111
     - 0.98555
     - 419.73
     - 0.30587
     - 8.0864
     - 1.7166..1.7293
     - 9.7168..9.8091
     - 124.85
     - -0.43384 and 5 more
     - 1.3817
     - none
     - none
   * - ss_hot_hv vex=0.6
     - 0
     - 1.0175
     - 1.0175
     - 1.3062
     - 1369.9
     - 0.32193
     - 8.558
     - 2.0159..2.0236
     - 10.397..10.604
     - 239.11
     - -0.766 and 5 more
     - 2.4618
     - none
     - none
   * - ss_hot_hv vex=1.2
     - 0
     - 0.65422
     - 0.65422
     - 0.97298
     - 778.18
     - 0.32194
     - 8.5627
     - 2.0194..2.0238
     - 10.398..10.644
     - 241.93
     - -0.46998 and 5 more
     - 2.2771
     - none
     - none
   * - sf_cold_lv vex=0.6
     - 0
     - 0.86627
     - 0.86627
     - 1.233
     - 1001.3
     - 0.28943
     - 8.556
     - 1.5936..1.6091
     - 10.095..10.15
     - 385.05
     - -0.29748 and 5 more
     - 1.3215
     - none
     - none
   * - sf_cold_lv vex=1.2
     - 0
     - 0.61408
     - 0.61408
     - 1.0395
     - 402.8
     - 0.29139
     - 8.5772
     - 1.5952..1.6026
     - 10.051..10.173
     - 400.79
     - -0.040431 and 5 more
     - 1.2068
     - none
     - none
   * - fs_hot_hv vex=0.6
     - 0
     - 1.0706
     - 1.0706
     - 1.3287
     - 1375.6
     - 0.29727
     - 8.7071
     - 1.5624..1.5684
     - 10.15..10.271
     - 210.35
     - -1.0028 and 5 more
     - 2.399
     - none
     - none
   * - fs_hot_hv vex=1.2
     - 0
     - 0.6549
     - 0.6549
     - 0.93929
     - 779.76
     - 0.81539
     - 8.7083
     - 1.5611..1.5672
     - 10.16..10.3
     - 219.17
     - -0.71404 and 5 more
     - 2.2229
     - none
     - none
   * - fs_hot_lv vex=0.6
     - 0
     - 1.1365
     - 1.1365
     - 1.5134
     - 1006.3
     - 0.37588
     - 9.4872
     - 1.9321..1.9372
     - 11.353..11.424
     - 220.47
     - -0.67483 and 5 more
     - 1.5244
     - none
     - none
   * - fs_hot_lv vex=1.2
     - 0
     - 0.7257
     - 0.7257
     - 1.1058
     - 417.15
     - 0.37661
     - 9.4741
     - 1.9324..1.9403
     - 11.309..11.407
     - 234.88
     - -0.44456 and 5 more
     - 1.3733
     - none
     - none
   * - ss_rc_low vex=0.6
     - 0
     - 1.1281
     - 1.1281
     - 1.5547
     - 982.75
     - 0.40998
     - 9.4506
     - 2.5674..2.5759
     - 11.912..12.028
     - 269.3
     - -0.47316 and 5 more
     - 1.5351
     - none
     - none
   * - ss_rc_low vex=1.2
     - 0
     - 0.76252
     - 0.76252
     - 1.1916
     - 414.89
     - 0.40848
     - 9.4365
     - 2.5653..2.5769
     - 11.921..12.006
     - 280.59
     - -0.23688 and 5 more
     - 1.3915
     - none
     - none
   * - ff_rc_high vex=0.6
     - 0
     - 0.88833
     - 0.88833
     - 1.1178
     - 1376.3
     - 0.2481
     - 7.4893
     - 1.3958..1.402
     - 8.821..8.8877
     - 81.815
     - -0.98555 and 5 more
     - 2.4914
     - none
     - none
   * - ff_rc_high vex=1.2
     - 0
     - 0.57314
     - 0.57314
     - 0.8424
     - 778.81
     - 0.24927
     - 7.4723
     - 1.3968..1.4024
     - 8.8205..8.8932
     - 89.091
     - -0.70831 and 5 more
     - 2.3161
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
     - 150.43..150.43
     - 7.9651..8
   * - ff_hot_lv vex=0.6
     - 12
     - 0
     - 145.95..145.95
     - 7.594..8
   * - ss_hot_hv vex=0.6
     - 12
     - 0
     - 159.19..159.2
     - 7.7279..8.0002
   * - sf_cold_lv vex=0.6
     - 11
     - 0
     - 153.23..153.24
     - 7.599..8
   * - fs_hot_hv vex=0.6
     - 14
     - 0
     - 159.66..159.67
     - 7.9802..8.0002
   * - fs_hot_lv vex=0.6
     - 16
     - 0
     - 156.13..156.17
     - 7.9239..8
   * - ss_rc_low vex=0.6
     - 14
     - 0
     - 146.05..146.05
     - 7.8547..8
   * - ff_rc_high vex=0.6
     - 10
     - 0
     - 151.6..151.61
     - 7.6125..8.0002

No row of this bench is missed at these crossings.

calkept
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - static_code
     - code
     - codes
     - threshold_mv
     - photon_lead_ns
     - det_high_ns
   * - ff_cold_hv vex=0.6
     - 11
     - 11
     - 11
     - 151.58
     - 15.01..30.01
     - 113.67..115.9
   * - ff_cold_hv vex=1.2
     - 11
     - 11
     - 11
     - 151.58
     - 15.01..30.01
     - 162.67..163.69
   * - ff_hot_lv vex=0.6
     - 12
     - 12
     - 11
     - 150.16..167.8
     - 15.01..30.01
     - 297.92..298.7
   * - ff_hot_lv vex=1.2
     - 12
     - 12
     - 11
     - 150.16..167.8
     - 15.01..30.01
     - 321.35..336.09
   * - ss_hot_hv vex=0.6
     - 12
     - 12
     - 12
     - 166.1
     - 15.01..30.01
     - 72.998..74.792
   * - ss_hot_hv vex=1.2
     - 12
     - 12
     - 12
     - 166.1
     - 15.01..30.01
     - 128.99..129.97
   * - sf_cold_lv vex=0.6
     - 11
     - 11
     - 11
     - 155.19
     - 15.01..30.01
     - 69.385..71.065
   * - sf_cold_lv vex=1.2
     - 11
     - 11
     - 11
     - 155.19
     - 15.01..30.01
     - 123.08..124.35
   * - fs_hot_hv vex=0.6
     - 14
     - 14
     - 14
     - 162.31
     - 15.01..30.01
     - 80.56..82.017
   * - fs_hot_hv vex=1.2
     - 14
     - 14
     - 14
     - 162.31
     - 15.01..30.01
     - 135.48..136.39
   * - fs_hot_lv vex=0.6
     - 16
     - 16
     - 16
     - 158.19
     - 15.01..30.01
     - 147.31..147.35
   * - fs_hot_lv vex=1.2
     - 16
     - 16
     - 15..16
     - 158.19..173.94
     - 15.01..30.01
     - 217.49..217.68
   * - ss_rc_low vex=0.6
     - 13
     - 14
     - 14
     - 149.44
     - -484.99..-469.99
     - none
   * - ss_rc_low vex=1.2
     - 13
     - 14
     - 14
     - 149.44
     - -484.99..-469.99
     - none
   * - ff_rc_high vex=0.6
     - 10
     - 10
     - 10
     - 156.52
     - 15.01..30.01
     - 107.61..108.78
   * - ff_rc_high vex=1.2
     - 10
     - 10
     - 10
     - 156.52
     - 15.01..30.01
     - 146.23..146.97

Rows missed at these crossings:

- sf_cold_lv: row cal_kept_placement_tt_lv_hot, missed on the schematic: -984.99 ns (at least 14.5, at most 30.5) at sf_cold_lv temp=125 vdd=1.62 vex=0.6; 8 values from -984.99 to -969.99, 8 outside
- sf_cold_lv: row cal_kept_placement_ss_hv_hot, missed on the schematic: 530.01 ns (at least 14.5, at most 30.5) at sf_cold_lv vdd=1.98 vex=0.6; 8 values from 515.01 to 530.01, 8 outside
- ss_rc_low: row cal_kept_placement, missed on the schematic: -484.99 ns (at least 14.5, at most 30.5) at ss_rc_low vex=0.6; 8 values from -484.99 to -469.99, 8 outside
- ss_rc_low: row cal_kept_placement_tt_lv_hot, missed on the schematic: -484.99 ns (at least 14.5, at most 30.5) at ss_rc_low temp=125 vdd=1.62 vex=0.6; 8 values from -484.99 to -469.99, 8 outside
