Mismatch samples at ss_cold, band = 0, vin_shift = -0.1
=======================================================

.. Written by scripts/mismatch_table.py from the runs of the commands below.

The runs come from ``make mismatch-ss``::

    signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --at band=0 --at vin_shift=-0.1 --samples 16 -j 1 --out build/mismatch_ss/low/ac
    signoff sim signoff/squelch_biquad.toml hd3 --corner ss_cold --at band=0 --at vin_shift=-0.1 --samples 16 -j 1 --out build/mismatch_ss/low/hd3

Every run sets ``band`` to 0 and ``vin_shift`` to -0.1.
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
     - 12.09
     - -5.015e-07
     - -3.214e-07
     - 1.336
     - 17.07
     - 9.151
     - 9.153
     - 3.592
     - 36.45
     - 0.1331
     - 0.875
     - -80.7
     - 59.3
   * - 1
     - 12.95
     - 12.59
     - -14.32
     - 1.432
     - 17.12
     - 9.103
     - 9.105
     - 3.591
     - 36.46
     - 0.1328
     - 0.8842
     - -76.58
     - 73.5
   * - 2
     - 11.42
     - -8.398
     - 23.3
     - 1.559
     - 17.05
     - 9.142
     - 9.144
     - 3.59
     - 36.45
     - 0.1351
     - 0.8939
     - -78.61
     - 50
   * - 3
     - 18.63
     - -4.256
     - 6.047
     - 1.536
     - 16.97
     - 9.162
     - 9.163
     - 3.591
     - 36.46
     - 0.1294
     - 0.8399
     - -75.08
     - 79.6
   * - 4
     - 11.81
     - -9.292
     - -14.07
     - 1.081
     - 16.98
     - 9.146
     - 9.148
     - 3.593
     - 36.45
     - 0.1349
     - 0.8955
     - -83.14
     - 50.5
   * - 5
     - 16.97
     - 8.632
     - -18.98
     - 1.038
     - 17.08
     - 9.203
     - 9.205
     - 3.594
     - 36.45
     - 0.1332
     - 0.8741
     - -81.12
     - 51.1
   * - 6
     - 10.84
     - -4.745
     - 19.46
     - 1.454
     - 17.15
     - 9.147
     - 9.148
     - 3.59
     - 36.46
     - 0.1332
     - 0.8744
     - -78.98
     - 61.4
   * - 7
     - 11.3
     - -6.228
     - 89.7
     - 1.205
     - 17.05
     - 9.21
     - 9.211
     - 3.595
     - 36.46
     - 0.1422
     - 0.9691
     - -76.98
     - 47.8
   * - 8
     - 3.179
     - -6.673
     - -19.61
     - 1.35
     - 17.01
     - 9.119
     - 9.12
     - 3.592
     - 36.45
     - 0.1394
     - 0.9572
     - -70.86
     - 45.5
   * - 9
     - 15.63
     - -2.079
     - -30.22
     - 1.612
     - 17.06
     - 9.142
     - 9.144
     - 3.592
     - 36.46
     - 0.1311
     - 0.8388
     - -88.38
     - 47.3
   * - 10
     - 10.48
     - -1.125
     - 24.1
     - 1.762
     - 17.11
     - 9.107
     - 9.109
     - 3.589
     - 36.45
     - 0.1341
     - 0.8706
     - -105.5
     - 43.7
   * - 11
     - 16.87
     - 9.502
     - -3.268
     - 1.375
     - 17.11
     - 9.158
     - 9.16
     - 3.592
     - 36.46
     - 0.1304
     - 0.8373
     - -77.93
     - 63.5
   * - 12
     - 8.728
     - -3.832
     - 19.33
     - 1.283
     - 17.22
     - 9.121
     - 9.122
     - 3.593
     - 36.45
     - 0.1338
     - 0.8763
     - -81.63
     - 49.3
   * - 13
     - 15.35
     - -0.2597
     - 26.74
     - 1.702
     - 17.05
     - 9.144
     - 9.145
     - 3.592
     - 36.46
     - 0.1309
     - 0.839
     - -75.66
     - 70.4
   * - 14
     - 4.699
     - -3.265
     - -6.339
     - 1.404
     - 17.08
     - 9.137
     - 9.139
     - 3.591
     - 36.45
     - 0.1384
     - 0.9307
     - -76.23
     - 38.1
   * - 15
     - 13.88
     - -1.869
     - -11.3
     - 1.724
     - 17.02
     - 9.14
     - 9.141
     - 3.589
     - 36.46
     - 0.1317
     - 0.8632
     - -76.97
     - 72.4
   * - 16
     - 3.373
     - -3.529
     - -10.75
     - 0.6412
     - 17.12
     - 9.141
     - 9.142
     - 3.594
     - 36.45
     - 0.137
     - 0.9176
     - -79.8
     - 59.8
   * - least
     - 3.179
     - -9.292
     - -30.22
     - 0.6412
     - 16.97
     - 9.103
     - 9.105
     - 3.589
     - 36.45
     - 0.1294
     - 0.8373
     - -105.5
     - 38.1
   * - greatest
     - 18.63
     - 12.59
     - 89.7
     - 1.762
     - 17.22
     - 9.21
     - 9.211
     - 3.595
     - 36.46
     - 0.1422
     - 0.9691
     - -70.86
     - 79.6
