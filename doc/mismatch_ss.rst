Mismatch samples at ss_cold, band = 0, vin_shift = 0
====================================================

.. Written by scripts/mismatch_table.py from the runs of the commands below.

The runs come from ``make mismatch-ss``::

    signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --at band=0 --at vin_shift=0 --samples 16 -j 3 --out build/mismatch_ss/nominal/ac
    signoff sim signoff/squelch_biquad.toml hd3 --corner ss_cold --at band=0 --at vin_shift=0 --samples 16 -j 3 --out build/mismatch_ss/nominal/hd3

Every run sets ``band`` to 0 and ``vin_shift`` to 0.
Both benches restore the temperature coefficient of res_xhigh_po in their copy of the cells. The first line is the run without mismatch, and the last two are the least and greatest value over the samples. A cell reads failed where a run printed no figure. A mismatch sample finds its code by a search of a few codes, as a tester trims, so its trim-range cells read search, and those figures come from the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Sample
     - best_code
     - headroom_mv
     - bp_offset_mv
     - lp_offset_mv
     - f0_error_pct
     - q_factor
     - peak_gain_db
     - atten_half_db
     - atten_double_db
     - trim_step_max_pct
     - trim_span_pct
     - trim_gain_spread_db
     - trim_q_spread_pct
     - trim_code (hd3)
     - hd3_dbc (hd3)
     - headroom_mv (hd3)
   * - nominal
     - 1
     - 27.92
     - 6.243e-05
     - -0.000466
     - 0.6222
     - 1.999
     - 17.89
     - 9.996
     - 9.996
     - 3.706
     - 36.77
     - 0.1502
     - 0.2998
     - 1
     - -84.68
     - 52.4
   * - 1
     - 1
     - 24.22
     - -9.331
     - 40.04
     - 0.925
     - 1.998
     - 17.96
     - 9.991
     - 9.992
     - search
     - search
     - search
     - search
     - 1
     - -85.94
     - 38.3
   * - 2
     - 1
     - 18.77
     - 9.886
     - 12.02
     - 0.6828
     - 1.98
     - 17.69
     - 9.92
     - 9.921
     - search
     - search
     - search
     - search
     - 1
     - -82.47
     - 35.3
   * - 3
     - 1
     - 28.65
     - -6.2
     - -6.686
     - 0.5394
     - 2.006
     - 17.76
     - 10.02
     - 10.02
     - search
     - search
     - search
     - search
     - 1
     - -76.06
     - 63.8
   * - 4
     - 1
     - 21.6
     - -10.86
     - 29
     - 1.265
     - 1.983
     - 17.93
     - 9.932
     - 9.933
     - search
     - search
     - search
     - search
     - 1
     - -80.68
     - 31.3
   * - 5
     - 1
     - 29.48
     - -6.69
     - -12.48
     - 0.5055
     - 2.007
     - 17.92
     - 10.03
     - 10.03
     - search
     - search
     - search
     - search
     - 1
     - -76.58
     - 62.8
   * - 6
     - 1
     - 29.45
     - -9.392
     - 2.207
     - 0.9008
     - 1.992
     - 17.95
     - 9.965
     - 9.966
     - search
     - search
     - search
     - search
     - 1
     - -75.65
     - 69.5
   * - 7
     - 1
     - 25.04
     - -6.678
     - -37.66
     - 0.7333
     - 1.996
     - 17.99
     - 9.983
     - 9.983
     - search
     - search
     - search
     - search
     - 1
     - -89.3
     - 44.1
   * - 8
     - 1
     - 0.358
     - 5.966
     - -95.72
     - 0.5066
     - 1.988
     - 17.9
     - 9.953
     - 9.953
     - search
     - search
     - search
     - search
     - 1
     - -70.06
     - 25.9
   * - 9
     - 1
     - 23.47
     - 4.129
     - -16.51
     - 0.3948
     - 2.014
     - 17.76
     - 10.05
     - 10.05
     - search
     - search
     - search
     - search
     - 1
     - -78.27
     - 55.2
   * - 10
     - failed
     - failed
     - failed
     - failed
     - failed
     - failed
     - failed
     - failed
     - failed
     - search
     - search
     - search
     - search
     - failed
     - failed
     - failed
   * - 11
     - 1
     - 20.25
     - -14.53
     - -23.34
     - 0.2361
     - 2.011
     - 17.79
     - 10.04
     - 10.04
     - search
     - search
     - search
     - search
     - 1
     - -81.57
     - 51.8
   * - 12
     - 1
     - 31.46
     - -2.485
     - 26.61
     - 0.7047
     - 2.003
     - 17.84
     - 10.01
     - 10.01
     - search
     - search
     - search
     - search
     - 1
     - -78.07
     - 65.7
   * - 13
     - 1
     - 25.36
     - -5.245
     - -3.933
     - 0.8023
     - 1.985
     - 17.87
     - 9.938
     - 9.939
     - search
     - search
     - search
     - search
     - 1
     - -86.42
     - 51.8
   * - 14
     - 1
     - 21.81
     - 2.859
     - 4.675
     - 0.412
     - 1.992
     - 18.03
     - 9.966
     - 9.966
     - search
     - search
     - search
     - search
     - 1
     - -74.65
     - 31.1
   * - 15
     - 1
     - 24.84
     - -11.7
     - -1.248
     - 0.6323
     - 1.999
     - 17.89
     - 9.993
     - 9.993
     - search
     - search
     - search
     - search
     - 1
     - -83.35
     - 50.1
   * - 16
     - 1
     - -1.871
     - 2.938
     - 71.38
     - 0.001037
     - 2.007
     - 17.83
     - 10.03
     - 10.03
     - search
     - search
     - search
     - search
     - 1
     - -61.4
     - 11.9
   * - least
     - 1
     - -1.871
     - -14.53
     - -95.72
     - 0.001037
     - 1.98
     - 17.69
     - 9.92
     - 9.921
     - search
     - search
     - search
     - search
     - 1
     - -89.3
     - 11.9
   * - greatest
     - 1
     - 31.46
     - 9.886
     - 71.38
     - 1.265
     - 2.014
     - 18.03
     - 10.05
     - 10.05
     - search
     - search
     - search
     - search
     - 1
     - -61.4
     - 69.5
