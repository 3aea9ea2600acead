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
     - 3.662e-07
     - -3.733e-08
     - 0.05424
     - 17.31
     - 9.591
     - 9.593
     - 3.463
     - 35.57
     - 0.03465
     - 0.1845
     - -80
     - 45.5
   * - 1
     - 40.48
     - -0.1029
     - 24.14
     - 0.0132
     - 17.24
     - 9.601
     - 9.602
     - 3.461
     - 35.57
     - 0.03554
     - 0.187
     - -78.66
     - 39.4
   * - 2
     - 41.28
     - -1.694
     - -35.7
     - 0.3459
     - 17.23
     - 9.619
     - 9.621
     - 3.46
     - 35.57
     - 0.0335
     - 0.1763
     - -86.05
     - 41.1
   * - 3
     - 44.51
     - 1.295
     - -9.709
     - 0.2726
     - 17.35
     - 9.599
     - 9.601
     - 3.46
     - 35.57
     - 0.03435
     - 0.1939
     - -84.54
     - 42.8
   * - 4
     - 38.18
     - -6.499
     - 38.6
     - 0.2618
     - 17.32
     - 9.64
     - 9.642
     - 3.458
     - 35.57
     - 0.03801
     - 0.2097
     - -76.45
     - 33.8
   * - 5
     - 40.4
     - -8.369
     - -11.93
     - 0.457
     - 17.44
     - 9.572
     - 9.574
     - 3.465
     - 35.57
     - 0.03466
     - 0.1835
     - -74.28
     - 36.8
   * - 6
     - 47.27
     - 14
     - 1.621
     - 0.4235
     - 17.34
     - 9.615
     - 9.617
     - 3.459
     - 35.57
     - 0.03619
     - 0.194
     - -84.46
     - 46.9
   * - 7
     - 41.01
     - 1.638
     - 18.86
     - 0.2793
     - 17.33
     - 9.52
     - 9.522
     - 3.464
     - 35.57
     - 0.03469
     - 0.1866
     - -77.79
     - 40.3
   * - 8
     - 49.73
     - -3.541
     - -8.363
     - 0.1777
     - 17.24
     - 9.59
     - 9.592
     - 3.459
     - 35.57
     - 0.03568
     - 0.1914
     - -78.83
     - 39.6
   * - 9
     - 41.36
     - -3.104
     - -44.91
     - 0.2211
     - 17.15
     - 9.568
     - 9.57
     - 3.464
     - 35.57
     - 0.03599
     - 0.1979
     - -78.32
     - 39
   * - 10
     - 40.32
     - -7.053
     - -30.69
     - 0.01122
     - 17.39
     - 9.594
     - 9.596
     - 3.463
     - 35.57
     - 0.03738
     - 0.2016
     - -76.05
     - 35.1
   * - 11
     - 38.31
     - -8.476
     - 18.12
     - 0.5088
     - 17.37
     - 9.571
     - 9.573
     - 3.465
     - 35.57
     - 0.035
     - 0.1868
     - -85.32
     - 38.1
   * - 12
     - 38.46
     - -14.23
     - 2.378
     - 0.3504
     - 17.28
     - 9.614
     - 9.616
     - 3.459
     - 35.57
     - 0.03601
     - 0.1872
     - -74.6
     - 33.4
   * - 13
     - 49.46
     - -1.186
     - 12.58
     - 0.2207
     - 17.35
     - 9.581
     - 9.582
     - 3.463
     - 35.57
     - 0.03515
     - 0.1991
     - -84.7
     - 48.1
   * - 14
     - 51.91
     - 0.8048
     - -43.93
     - 0.1191
     - 17.35
     - 9.602
     - 9.603
     - 3.464
     - 35.57
     - 0.03663
     - 0.1919
     - -79.62
     - 46.3
   * - 15
     - 38.18
     - 11.57
     - -3.653
     - 0.327
     - 17.41
     - 9.58
     - 9.581
     - 3.465
     - 35.57
     - 0.03504
     - 0.1857
     - -84.89
     - 37.9
   * - 16
     - 40.07
     - 0.4661
     - 39.75
     - 0.5566
     - 17.18
     - 9.567
     - 9.568
     - 3.464
     - 35.57
     - 0.03601
     - 0.1842
     - -83.74
     - 39.9
   * - least
     - 38.18
     - -14.23
     - -44.91
     - 0.01122
     - 17.15
     - 9.52
     - 9.522
     - 3.458
     - 35.57
     - 0.0335
     - 0.1763
     - -86.05
     - 33.4
   * - greatest
     - 51.91
     - 14
     - 39.75
     - 0.5566
     - 17.44
     - 9.64
     - 9.642
     - 3.465
     - 35.57
     - 0.03801
     - 0.2097
     - -74.28
     - 48.1
