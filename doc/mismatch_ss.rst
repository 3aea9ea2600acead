Mismatch samples at ss_cold, band = 0, vin_shift = 0
====================================================

.. Written by scripts/mismatch_table.py from the runs of the commands below.

The runs come from ``make mismatch-ss``::

    signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --at band=0 --at vin_shift=0 --samples 16 -j 1 --out build/mismatch_ss/nominal/ac
    signoff sim signoff/squelch_biquad.toml hd3 --corner ss_cold --at band=0 --at vin_shift=0 --samples 16 -j 1 --out build/mismatch_ss/nominal/hd3

Every run sets ``band`` to 0 and ``vin_shift`` to 0.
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
     - 47.19
     - -1.434e-07
     - 1.945e-06
     - 1.345
     - 17.06
     - 9.145
     - 9.146
     - 3.591
     - 36.45
     - 0.133
     - 0.8685
     - -81.39
     - 58.7
   * - 1
     - 42.78
     - 12.59
     - -14.35
     - 1.441
     - 17.11
     - 9.097
     - 9.098
     - 3.59
     - 36.46
     - 0.1328
     - 0.8777
     - -76.62
     - 73.8
   * - 2
     - 32.33
     - -8.397
     - 23.35
     - 1.569
     - 17.04
     - 9.136
     - 9.137
     - 3.59
     - 36.45
     - 0.1351
     - 0.8875
     - -78.53
     - 49.3
   * - 3
     - 55.37
     - -4.256
     - 6.071
     - 1.545
     - 16.97
     - 9.155
     - 9.157
     - 3.591
     - 36.46
     - 0.1293
     - 0.8333
     - -75.09
     - 79.1
   * - 4
     - 37.69
     - -9.293
     - -14.17
     - 1.091
     - 16.97
     - 9.139
     - 9.141
     - 3.592
     - 36.45
     - 0.1349
     - 0.8894
     - -83.52
     - 49.9
   * - 5
     - 44.45
     - 8.631
     - -19.02
     - 1.048
     - 17.08
     - 9.196
     - 9.198
     - 3.593
     - 36.45
     - 0.1331
     - 0.8676
     - -81.88
     - 50.4
   * - 6
     - 40.24
     - -4.745
     - 19.49
     - 1.463
     - 17.14
     - 9.14
     - 9.142
     - 3.59
     - 36.45
     - 0.1332
     - 0.868
     - -79.56
     - 60.7
   * - 7
     - 12.3
     - -6.225
     - 89.98
     - 1.214
     - 17.04
     - 9.203
     - 9.204
     - 3.594
     - 36.45
     - 0.1422
     - 0.9626
     - -77.16
     - 48
   * - 8
     - 23.14
     - -6.674
     - -19.67
     - 1.359
     - 16.99
     - 9.112
     - 9.114
     - 3.591
     - 36.45
     - 0.1394
     - 0.9512
     - -70.77
     - 45.9
   * - 9
     - 47.9
     - -2.08
     - -30.32
     - 1.621
     - 17.06
     - 9.135
     - 9.137
     - 3.591
     - 36.46
     - 0.1311
     - 0.8325
     - -91.42
     - 46.7
   * - 10
     - 38.77
     - -1.125
     - 24.14
     - 1.771
     - 17.1
     - 9.1
     - 9.102
     - 3.589
     - 36.45
     - 0.1341
     - 0.8641
     - -95.39
     - 43.2
   * - 11
     - 51.32
     - 9.502
     - -3.272
     - 1.385
     - 17.11
     - 9.151
     - 9.153
     - 3.592
     - 36.46
     - 0.1303
     - 0.8308
     - -78.36
     - 62.8
   * - 12
     - 37.39
     - -3.832
     - 19.38
     - 1.292
     - 17.21
     - 9.114
     - 9.116
     - 3.593
     - 36.45
     - 0.1338
     - 0.8699
     - -81.45
     - 48.7
   * - 13
     - 51.33
     - -0.2592
     - 26.8
     - 1.692
     - 17.04
     - 9.137
     - 9.139
     - 3.591
     - 36.46
     - 0.1308
     - 0.8324
     - -75.83
     - 69.9
   * - 14
     - 31.76
     - -3.265
     - -6.348
     - 1.414
     - 17.06
     - 9.131
     - 9.132
     - 3.59
     - 36.45
     - 0.1384
     - 0.9245
     - -75.77
     - 37.5
   * - 15
     - 46.67
     - -1.869
     - -11.32
     - 1.714
     - 17.01
     - 9.133
     - 9.135
     - 3.589
     - 36.46
     - 0.1316
     - 0.8568
     - -77.24
     - 71.8
   * - 16
     - 35.4
     - -3.529
     - -10.8
     - 0.6503
     - 17.1
     - 9.134
     - 9.136
     - 3.593
     - 36.45
     - 0.137
     - 0.9115
     - -80.09
     - 59.2
   * - least
     - 12.3
     - -9.293
     - -30.32
     - 0.6503
     - 16.97
     - 9.097
     - 9.098
     - 3.589
     - 36.45
     - 0.1293
     - 0.8308
     - -95.39
     - 37.5
   * - greatest
     - 55.37
     - 12.59
     - 89.98
     - 1.771
     - 17.21
     - 9.203
     - 9.204
     - 3.594
     - 36.46
     - 0.1422
     - 0.9626
     - -70.77
     - 79.1
