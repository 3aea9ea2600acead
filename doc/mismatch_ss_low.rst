Mismatch samples at ss_cold, band = 0, vin_shift = -0.1
=======================================================

.. Written by scripts/mismatch_table.py from the runs of the commands below.

The runs come from ``make mismatch-ss``::

    signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --at band=0 --at vin_shift=-0.1 --samples 16 -j 3 --out build/mismatch_ss/low/ac
    signoff sim signoff/squelch_biquad.toml hd3 --corner ss_cold --at band=0 --at vin_shift=-0.1 --samples 16 -j 3 --out build/mismatch_ss/low/hd3

Every run sets ``band`` to 0 and ``vin_shift`` to -0.1.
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
     - 11.5
     - 3.549e-05
     - -0.0003451
     - 0.6125
     - 2.001
     - 17.9
     - 10
     - 10
     - 3.706
     - 36.77
     - 0.1503
     - 0.3052
     - 1
     - -83.66
     - 53.2
   * - 1
     - 1
     - 13.64
     - -9.332
     - 39.9
     - 0.9155
     - 2
     - 17.96
     - 9.999
     - 10
     - search
     - search
     - search
     - search
     - 1
     - -84.27
     - 39.1
   * - 2
     - 1
     - 9.182
     - 9.884
     - 11.95
     - 0.6729
     - 1.982
     - 17.71
     - 9.927
     - 9.927
     - search
     - search
     - search
     - search
     - 1
     - -84.61
     - 35.9
   * - 3
     - 1
     - 16.55
     - -6.2
     - -6.654
     - 0.5288
     - 2.008
     - 17.77
     - 10.03
     - 10.03
     - search
     - search
     - search
     - search
     - 1
     - -75.81
     - 64.5
   * - 4
     - 1
     - 12
     - -10.87
     - 28.92
     - 1.254
     - 1.985
     - 17.94
     - 9.94
     - 9.941
     - search
     - search
     - search
     - search
     - 1
     - -81.27
     - 32
   * - 5
     - 1
     - 14.18
     - -6.69
     - -12.45
     - 0.4967
     - 2.009
     - 17.93
     - 10.03
     - 10.03
     - search
     - search
     - search
     - search
     - 1
     - -76.33
     - 63.6
   * - 6
     - 1
     - 11.4
     - -9.393
     - 2.16
     - 0.8914
     - 1.993
     - 17.96
     - 9.973
     - 9.973
     - search
     - search
     - search
     - search
     - 1
     - -75.69
     - 69.4
   * - 7
     - 1
     - 9.779
     - -6.677
     - -37.52
     - 0.7224
     - 1.998
     - 18
     - 9.991
     - 9.991
     - search
     - search
     - search
     - search
     - 1
     - -89.31
     - 44.8
   * - 8
     - 1
     - 0.461
     - 5.968
     - -95.46
     - 0.4968
     - 1.99
     - 17.92
     - 9.961
     - 9.96
     - search
     - search
     - search
     - search
     - 1
     - -70.14
     - 25.8
   * - 9
     - 1
     - 16.27
     - 4.129
     - -16.44
     - 0.3846
     - 2.016
     - 17.77
     - 10.06
     - 10.06
     - search
     - search
     - search
     - search
     - 1
     - -77.76
     - 55.9
   * - 10
     - 1
     - 8.837
     - -8.451
     - -35.82
     - 0.2135
     - 2.013
     - 17.93
     - 10.05
     - 10.05
     - search
     - search
     - search
     - search
     - 1
     - -81.22
     - 57.2
   * - 11
     - 1
     - 10.93
     - -14.53
     - -23.26
     - 0.2253
     - 2.013
     - 17.8
     - 10.05
     - 10.05
     - search
     - search
     - search
     - search
     - 1
     - -80.9
     - 52.7
   * - 12
     - 1
     - 14.1
     - -2.486
     - 26.55
     - 0.695
     - 2.005
     - 17.85
     - 10.02
     - 10.02
     - search
     - search
     - search
     - search
     - 1
     - -77.87
     - 66.4
   * - 13
     - 1
     - 11.94
     - -5.245
     - -3.927
     - 0.7922
     - 1.986
     - 17.88
     - 9.946
     - 9.946
     - search
     - search
     - search
     - search
     - 1
     - -84.89
     - 52.5
   * - 14
     - 1
     - 5.954
     - 2.859
     - 4.645
     - 0.4021
     - 1.994
     - 18.05
     - 9.974
     - 9.974
     - search
     - search
     - search
     - search
     - 1
     - -75.77
     - 31.8
   * - 15
     - 1
     - 13.25
     - -11.7
     - -1.27
     - 0.6224
     - 2
     - 17.9
     - 10
     - 10
     - search
     - search
     - search
     - search
     - 1
     - -82.51
     - 51
   * - 16
     - 1
     - -1.764
     - 2.936
     - 71.12
     - 0.008624
     - 2.009
     - 17.86
     - 10.03
     - 10.03
     - search
     - search
     - search
     - search
     - 1
     - -61.63
     - 11.7
   * - least
     - 1
     - -1.764
     - -14.53
     - -95.46
     - 0.008624
     - 1.982
     - 17.71
     - 9.927
     - 9.927
     - search
     - search
     - search
     - search
     - 1
     - -89.31
     - 11.7
   * - greatest
     - 1
     - 16.55
     - 9.884
     - 71.12
     - 1.254
     - 2.016
     - 18.05
     - 10.06
     - 10.06
     - search
     - search
     - search
     - search
     - 1
     - -61.63
     - 69.4
