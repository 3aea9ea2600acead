Mismatch samples at ss_cold
===========================

.. Written by benches/mismatch_table.py from the runs of the commands below.

The runs come from ``make mismatch-ss``::

    signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --samples 16 -j 4 --out build/mismatch_ss/ac
    signoff sim signoff/squelch_biquad.toml hd3 --corner ss_cold --samples 16 -j 4 --out build/mismatch_ss/hd3

Both benches restore the temperature coefficient of res_xhigh_po in their copy of the cells. The first line is the run without mismatch, and the last two are the least and greatest value over the samples. A cell reads failed where a run printed no figure.

.. list-table::
   :header-rows: 1

   * - Sample
     - headroom_mv
     - bp_offset_mv
     - lp_offset_mv
     - f0_error_pct
     - peak_gain_db
     - atten_half_db
     - atten_double_db
     - trim_step_max_pct
     - trim_span_pct
     - trim_gain_spread_db
     - trim_q_spread_pct
     - hd3_dbc (hd3)
     - headroom_mv (hd3)
   * - nominal
     - 47.9
     - -6.645e-08
     - 5.106e-07
     - 0.006041
     - 17.31
     - 9.594
     - 9.596
     - 3.464
     - 35.58
     - 0.03316
     - 0.1711
     - -79.9
     - 45.5
   * - 1
     - 41.62
     - 0.1684
     - 32.95
     - 0.3153
     - 17.31
     - 9.598
     - 9.599
     - 3.462
     - 35.59
     - 0.03303
     - 0.1624
     - -78.44
     - 40.9
   * - 2
     - 41.34
     - 0.8142
     - -23.44
     - 0.4393
     - 17.22
     - 9.507
     - 9.508
     - 3.466
     - 35.58
     - 0.03496
     - 0.1865
     - -81.94
     - 41
   * - 3
     - 42.11
     - -8.482
     - 8.609
     - 0.09443
     - 17.34
     - 9.563
     - 9.565
     - 3.465
     - 35.59
     - 0.03297
     - 0.165
     - -83.43
     - 41.8
   * - 4
     - 38.57
     - -4.717
     - 21.87
     - 0.1023
     - 17.32
     - 9.561
     - 9.563
     - 3.464
     - 35.58
     - 0.03427
     - 0.1894
     - -79.16
     - 37.7
   * - 5
     - 40.32
     - 7.108
     - -4.942
     - 0.3603
     - 17.27
     - 9.59
     - 9.593
     - 3.461
     - 35.59
     - 0.03387
     - 0.1646
     - -83.01
     - 39.9
   * - 6
     - 47.59
     - -4.196
     - 8.296
     - 0.5106
     - 17.28
     - 9.604
     - 9.605
     - 3.462
     - 35.59
     - 0.0329
     - 0.1643
     - -82.8
     - 46.1
   * - 7
     - 40.67
     - 3.742
     - 6.075
     - 0.2399
     - 17.18
     - 9.515
     - 9.516
     - 3.466
     - 35.58
     - 0.03535
     - 0.184
     - -67.52
     - 23.2
   * - 8
     - 49.81
     - -10.91
     - -17.12
     - 0.08591
     - 17.34
     - 9.565
     - 9.567
     - 3.463
     - 35.58
     - 0.03505
     - 0.1802
     - -79.08
     - 39.5
   * - 9
     - 42.49
     - 1.037
     - -64.86
     - 0.3487
     - 17.26
     - 9.558
     - 9.559
     - 3.467
     - 35.59
     - 0.03724
     - 0.1926
     - -77.95
     - 41.4
   * - 10
     - 38.93
     - 0.1548
     - -16.93
     - 0.1664
     - 17.26
     - 9.607
     - 9.608
     - 3.463
     - 35.59
     - 0.03336
     - 0.1742
     - -84.5
     - 38.6
   * - 11
     - 38.09
     - 12.8
     - -7.973
     - 0.1465
     - 17.18
     - 9.605
     - 9.606
     - 3.465
     - 35.58
     - 0.03362
     - 0.174
     - -85.52
     - 37.7
   * - 12
     - 38.08
     - -0.4566
     - 0.968
     - 0.1119
     - 17.36
     - 9.61
     - 9.612
     - 3.462
     - 35.58
     - 0.03353
     - 0.18
     - -83.39
     - 37.7
   * - 13
     - 50.02
     - 12.62
     - 2.455
     - 0.08606
     - 17.36
     - 9.604
     - 9.606
     - 3.465
     - 35.58
     - 0.03325
     - 0.1668
     - -76.16
     - 33.4
   * - 14
     - 47.73
     - 17.24
     - -41.15
     - 0.01395
     - 17.12
     - 9.574
     - 9.576
     - 3.464
     - 35.58
     - 0.03739
     - 0.2099
     - -72.86
     - 30.1
   * - 15
     - 37.82
     - -0.3809
     - 3.195
     - 0.1272
     - 17.44
     - 9.6
     - 9.602
     - 3.466
     - 35.58
     - 0.03372
     - 0.1615
     - -74.08
     - 36
   * - 16
     - 39.82
     - -1.545
     - 17.78
     - 0.07532
     - 17.45
     - 9.614
     - 9.616
     - 3.464
     - 35.59
     - 0.03341
     - 0.1693
     - -84.56
     - 39.4
   * - least
     - 37.82
     - -10.91
     - -64.86
     - 0.01395
     - 17.12
     - 9.507
     - 9.508
     - 3.461
     - 35.58
     - 0.0329
     - 0.1615
     - -85.52
     - 23.2
   * - greatest
     - 50.02
     - 17.24
     - 32.95
     - 0.5106
     - 17.45
     - 9.614
     - 9.616
     - 3.467
     - 35.59
     - 0.03739
     - 0.2099
     - -67.52
     - 46.1
