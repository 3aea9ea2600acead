Mismatch samples at ss_cold
===========================

.. Written by benches/mismatch_table.py from the runs of the commands below.

The runs come from ``make mismatch-ss``::

    signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --samples 16 -j 3 --out build/mismatch_ss/ac
    signoff sim signoff/squelch_biquad.toml hd3 --corner ss_cold --samples 16 -j 3 --out build/mismatch_ss/hd3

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
     - 43.88
     - -4.183e-07
     - -2.781e-08
     - 0.4097
     - 17.1
     - 9.228
     - 9.229
     - 3.622
     - 36.64
     - 0.0592
     - 0.4342
     - -81.37
     - 58.8
   * - 1
     - 42.32
     - -7.134
     - -5.392
     - 0.6851
     - 17.12
     - 9.198
     - 9.2
     - 3.622
     - 36.64
     - 0.05866
     - 0.4386
     - -78.36
     - 65.9
   * - 2
     - 35.02
     - 2.511
     - 50.59
     - 0.2257
     - 17.02
     - 9.258
     - 9.259
     - 3.621
     - 36.64
     - 0.0599
     - 0.424
     - -77.95
     - 72
   * - 3
     - 22.57
     - 6.375
     - -26.92
     - 0.1452
     - 17.08
     - 9.216
     - 9.218
     - 3.617
     - 36.63
     - 0.06699
     - 0.5213
     - -69.48
     - 35.8
   * - 4
     - 17.2
     - -7.77
     - -35.41
     - 0.2709
     - 17.01
     - 9.192
     - 9.194
     - 3.616
     - 36.63
     - 0.06884
     - 0.5347
     - -72.23
     - 35.5
   * - 5
     - 46.94
     - 1.729
     - 22.49
     - 0.6877
     - 17.18
     - 9.236
     - 9.238
     - 3.623
     - 36.64
     - 0.05718
     - 0.4174
     - -77.4
     - 74.6
   * - 6
     - 55.48
     - 1.465
     - -11.4
     - 0.5569
     - 17.07
     - 9.26
     - 9.261
     - 3.62
     - 36.65
     - 0.0542
     - 0.3605
     - -76.12
     - 71.3
   * - 7
     - 37.07
     - -11.83
     - -5.95
     - 0.09359
     - 17.25
     - 9.261
     - 9.262
     - 3.62
     - 36.63
     - 0.06198
     - 0.4723
     - -77.34
     - 50.4
   * - 8
     - 15.12
     - -6.057
     - -43.75
     - 0.269
     - 16.96
     - 9.205
     - 9.206
     - 3.622
     - 36.63
     - 0.0688
     - 0.5314
     - -71.35
     - 40.9
   * - 9
     - 47.21
     - 3.998
     - 9.756
     - 0.4883
     - 17.1
     - 9.213
     - 9.214
     - 3.623
     - 36.64
     - 0.05769
     - 0.4098
     - -80.63
     - 58.5
   * - 10
     - 26.68
     - -3.728
     - -43.06
     - 0.1091
     - 17.07
     - 9.271
     - 9.272
     - 3.619
     - 36.64
     - 0.06539
     - 0.5046
     - -76.61
     - 55.3
   * - 11
     - 24.18
     - -3.08
     - 3.021
     - 0.4594
     - 17
     - 9.225
     - 9.227
     - 3.615
     - 36.63
     - 0.06915
     - 0.5472
     - -69.62
     - 36.3
   * - 12
     - 30.95
     - -0.8438
     - 40.8
     - 0.4978
     - 17.01
     - 9.203
     - 9.205
     - 3.622
     - 36.64
     - 0.06001
     - 0.4437
     - -78.62
     - 59.6
   * - 13
     - 35.6
     - -0.5975
     - 35.79
     - 0.6832
     - 17.2
     - 9.249
     - 9.251
     - 3.621
     - 36.63
     - 0.05879
     - 0.4294
     - -81.54
     - 48.5
   * - 14
     - 49.86
     - 8.993
     - -6.105
     - 0.1222
     - 17.13
     - 9.252
     - 9.254
     - 3.622
     - 36.65
     - 0.05723
     - 0.4122
     - -78.89
     - 68
   * - 15
     - 29.92
     - -3.429
     - -37.22
     - 0.3895
     - 17.13
     - 9.24
     - 9.242
     - 3.623
     - 36.64
     - 0.06421
     - 0.4943
     - -79.94
     - 45.9
   * - 16
     - 26.2
     - 2.079
     - -64.18
     - 0.9876
     - 17
     - 9.19
     - 9.192
     - 3.622
     - 36.64
     - 0.06689
     - 0.4927
     - -86.54
     - 41.7
   * - least
     - 15.12
     - -11.83
     - -64.18
     - 0.09359
     - 16.96
     - 9.19
     - 9.192
     - 3.615
     - 36.63
     - 0.0542
     - 0.3605
     - -86.54
     - 35.5
   * - greatest
     - 55.48
     - 8.993
     - 50.59
     - 0.9876
     - 17.25
     - 9.271
     - 9.272
     - 3.623
     - 36.65
     - 0.06915
     - 0.5472
     - -69.48
     - 74.6
