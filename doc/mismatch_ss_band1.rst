Mismatch samples at ss_cold, band = 1, vin_shift = 0
====================================================

.. Written by scripts/mismatch_table.py from the runs of the commands below.

The runs come from ``make mismatch-ss``::

    signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --at band=1 --at vin_shift=0 --samples 16 -j 3 --out build/mismatch_ss/band1/ac
    signoff sim signoff/squelch_biquad.toml hd3 --corner ss_cold --at band=1 --at vin_shift=0 --samples 16 -j 3 --out build/mismatch_ss/band1/hd3

Every run sets ``band`` to 1 and ``vin_shift`` to 0.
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
     - 27.62
     - 4.082e-06
     - -1.228e-05
     - 0.3376
     - 2.021
     - 18
     - 10.08
     - 10.08
     - 3.688
     - 36.81
     - 0.1161
     - 0.1844
     - 1
     - -82.3
     - 50.4
   * - 1
     - 1
     - 24.25
     - -7.316
     - 28.81
     - 0.1832
     - 2.021
     - 18.05
     - 10.08
     - 10.08
     - search
     - search
     - search
     - search
     - 1
     - -87.95
     - 33.8
   * - 2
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
   * - 3
     - 1
     - 27.01
     - -3.83
     - -28.86
     - 0.3353
     - 2.027
     - 17.9
     - 10.1
     - 10.1
     - search
     - search
     - search
     - search
     - 1
     - -81.56
     - 54.9
   * - 4
     - 1
     - 23.77
     - -9.411
     - 6.725
     - 0.1779
     - 2.009
     - 18
     - 10.03
     - 10.03
     - search
     - search
     - search
     - search
     - 1
     - -90.84
     - 36.2
   * - 5
     - 1
     - 27.57
     - -7.632
     - 3.148
     - 0.2452
     - 2.022
     - 18.06
     - 10.08
     - 10.08
     - search
     - search
     - search
     - search
     - 1
     - -77.35
     - 57.3
   * - 6
     - 1
     - 30.62
     - -5.613
     - -10.39
     - 0.07479
     - 2.014
     - 18.04
     - 10.05
     - 10.05
     - search
     - search
     - search
     - search
     - 1
     - -73.35
     - 75.2
   * - 7
     - 1
     - 25.54
     - -2.723
     - -0.8937
     - 0.6353
     - 2.02
     - 18.11
     - 10.08
     - 10.08
     - search
     - search
     - search
     - search
     - 1
     - -88.69
     - 38.4
   * - 8
     - 1
     - 24.62
     - 8.246
     - -79.01
     - 0.5311
     - 2.014
     - 18.01
     - 10.05
     - 10.05
     - search
     - search
     - search
     - search
     - 1
     - -79.35
     - 50
   * - 9
     - 1
     - 24.73
     - -1.723
     - -19.04
     - 0.3072
     - 2.026
     - 17.92
     - 10.1
     - 10.1
     - search
     - search
     - search
     - search
     - 1
     - -80.15
     - 52.3
   * - 10
     - 1
     - 28.89
     - -8.673
     - -22.84
     - 0.3522
     - 2.025
     - 18.03
     - 10.1
     - 10.1
     - search
     - search
     - search
     - search
     - 1
     - -79.25
     - 58.7
   * - 11
     - 1
     - 20.5
     - -15.74
     - -13.42
     - 0.3708
     - 2.03
     - 17.95
     - 10.12
     - 10.12
     - search
     - search
     - search
     - search
     - 1
     - -77.97
     - 54.6
   * - 12
     - 1
     - 29.05
     - -4.09
     - 30.68
     - 0.4304
     - 2.027
     - 17.94
     - 10.1
     - 10.1
     - search
     - search
     - search
     - search
     - 1
     - -79.07
     - 60.5
   * - 13
     - 1
     - 24.3
     - -1.24
     - -16.05
     - 0.5104
     - 2.017
     - 17.94
     - 10.07
     - 10.07
     - search
     - search
     - search
     - search
     - 1
     - -90.2
     - 41.8
   * - 14
     - 1
     - 22.64
     - 1.473
     - -7.322
     - 0.8866
     - 2.023
     - 18.06
     - 10.09
     - 10.09
     - search
     - search
     - search
     - search
     - 1
     - -82.11
     - 30.7
   * - 15
     - 1
     - 25.03
     - -9.293
     - -15.93
     - 0.5558
     - 2.024
     - 18.06
     - 10.09
     - 10.09
     - search
     - search
     - search
     - search
     - 1
     - -82.02
     - 46.2
   * - 16
     - 1
     - 21.93
     - 4.329
     - 13.48
     - 0.6913
     - 2.026
     - 18.01
     - 10.1
     - 10.1
     - search
     - search
     - search
     - search
     - 1
     - -84.5
     - 35
   * - least
     - 1
     - 20.5
     - -15.74
     - -79.01
     - 0.07479
     - 2.009
     - 17.9
     - 10.03
     - 10.03
     - search
     - search
     - search
     - search
     - 1
     - -90.84
     - 30.7
   * - greatest
     - 1
     - 30.62
     - 8.246
     - 30.68
     - 0.8866
     - 2.03
     - 18.11
     - 10.12
     - 10.12
     - search
     - search
     - search
     - search
     - 1
     - -73.35
     - 75.2
