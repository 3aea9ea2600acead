Mismatch samples at ss_cold, band = 1, vin_shift = 0
====================================================

.. Written by scripts/mismatch_table.py from the runs of the commands below.

The runs come from ``make mismatch-ss``::

    signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --at band=1 --at vin_shift=0 --samples 16 -j 1 --out build/mismatch_ss/band1/ac
    signoff sim signoff/squelch_biquad.toml hd3 --corner ss_cold --at band=1 --at vin_shift=0 --samples 16 -j 1 --out build/mismatch_ss/band1/hd3

Every run sets ``band`` to 1 and ``vin_shift`` to 0.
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
     - 91.46
     - 4.773e-07
     - 1.976e-06
     - 0.5399
     - 17.16
     - 9.218
     - 9.219
     - 3.595
     - 36.47
     - 0.1043
     - 0.5735
     - -82.19
     - 57.1
   * - 1
     - 94.93
     - 10.3
     - -1.515
     - 0.5087
     - 17.2
     - 9.214
     - 9.215
     - 3.595
     - 36.47
     - 0.1034
     - 0.5716
     - -75.3
     - 75.5
   * - 2
     - 72.59
     - -7.713
     - 32.9
     - 0.3957
     - 17.14
     - 9.257
     - 9.258
     - 3.595
     - 36.47
     - 0.106
     - 0.5889
     - -82.24
     - 47.1
   * - 3
     - 90.54
     - -6.132
     - -23.2
     - 0.4309
     - 17.07
     - 9.264
     - 9.265
     - 3.596
     - 36.47
     - 0.1034
     - 0.5662
     - -78.35
     - 67.9
   * - 4
     - 84.79
     - -5.854
     - 19.16
     - 0.7725
     - 17.09
     - 9.192
     - 9.193
     - 3.595
     - 36.47
     - 0.1042
     - 0.5707
     - -85.21
     - 54.2
   * - 5
     - 91.01
     - 9.215
     - -7.238
     - 0.596
     - 17.17
     - 9.223
     - 9.223
     - 3.595
     - 36.47
     - 0.1033
     - 0.56
     - -81.82
     - 48.1
   * - 6
     - 87.36
     - -6.391
     - 14.31
     - 0.4644
     - 17.17
     - 9.241
     - 9.242
     - 3.595
     - 36.47
     - 0.104
     - 0.5704
     - -80.56
     - 60.7
   * - 7
     - 66.51
     - -6.739
     - 56.38
     - 0.63
     - 17.14
     - 9.213
     - 9.214
     - 3.597
     - 36.47
     - 0.1067
     - 0.5944
     - -82.06
     - 54.8
   * - 8
     - 76.27
     - -4.948
     - 4.227
     - 0.3764
     - 17.09
     - 9.213
     - 9.214
     - 3.595
     - 36.47
     - 0.1072
     - 0.6142
     - -80.17
     - 53.2
   * - 9
     - 88.38
     - 1.298
     - -30.43
     - 0.8711
     - 17.15
     - 9.207
     - 9.208
     - 3.597
     - 36.47
     - 0.1039
     - 0.5585
     - -90.38
     - 41.4
   * - 10
     - 83.04
     - -2.975
     - 29.99
     - 0.6714
     - 17.18
     - 9.174
     - 9.175
     - 3.595
     - 36.47
     - 0.1047
     - 0.5591
     - -88.27
     - 38.2
   * - 11
     - 91.26
     - 11
     - 27.79
     - 0.4999
     - 17.15
     - 9.219
     - 9.219
     - 3.595
     - 36.47
     - 0.1027
     - 0.547
     - -82.89
     - 57.3
   * - 12
     - 91.08
     - -3.273
     - -8.347
     - 0.5105
     - 17.27
     - 9.205
     - 9.206
     - 3.597
     - 36.47
     - 0.1034
     - 0.5643
     - -80.63
     - 59.2
   * - 13
     - 87.13
     - -2.93
     - 37.12
     - 0.7169
     - 17.16
     - 9.223
     - 9.224
     - 3.597
     - 36.47
     - 0.1032
     - 0.5476
     - -80.54
     - 61.2
   * - 14
     - 60.68
     - -5.69
     - 43.32
     - 0.3009
     - 17.13
     - 9.219
     - 9.22
     - 3.593
     - 36.46
     - 0.1081
     - 0.6096
     - -81.9
     - 37
   * - 15
     - 78.39
     - -0.7698
     - -25.45
     - 0.8197
     - 17.12
     - 9.202
     - 9.203
     - 3.595
     - 36.47
     - 0.1056
     - 0.5896
     - -78.42
     - 64.2
   * - 16
     - 76.63
     - -5.238
     - -21.1
     - 0.2166
     - 17.13
     - 9.24
     - 9.241
     - 3.59
     - 36.47
     - 0.1074
     - 0.6097
     - -81.7
     - 64.3
   * - least
     - 60.68
     - -7.713
     - -30.43
     - 0.2166
     - 17.07
     - 9.174
     - 9.175
     - 3.59
     - 36.46
     - 0.1027
     - 0.547
     - -90.38
     - 37
   * - greatest
     - 94.93
     - 11
     - 56.38
     - 0.8711
     - 17.27
     - 9.264
     - 9.265
     - 3.597
     - 36.47
     - 0.1081
     - 0.6142
     - -75.3
     - 75.5
