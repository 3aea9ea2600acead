Crossings
=========

Each block's shortest bench was run once at every crossing that the specification's
ranges allow, by ``make crossings`` outside CI. The passive corners come from
``crossings/squelch_biquad_crossings.toml``. Values and status of the rows are
signoff's own, on the schematic netlists. A dash is a figure that
the bench did not print there.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold (ss, -20 C, 1.62 V, res and cap high)
     - fast and hot at low supply (ff, 85 C, 1.62 V, res and cap low)
     - slow transistors, low passives (ss, -20 C, 1.62 V, res and cap low)
     - fast transistors, high passives (ff, 85 C, 1.98 V, res and cap high)
   * - f0_trimmed (ac)
     - at most 2 %
     - 0.42094 (met on the schematic)
     - 1.6863 (met on the schematic)
     - 0.61147 (met on the schematic)
     - 0.32244 (met on the schematic)
   * - peak_gain (ac)
     - at least 16.5, at most 19.5 dB
     - 17.508 (met on the schematic)
     - 17.527 (met on the schematic)
     - 17.485 (met on the schematic)
     - 17.532 (met on the schematic)
   * - reject_double (ac)
     - at least 8 dB
     - 9.7451 (met on the schematic)
     - 9.864 (met on the schematic)
     - 9.7253 (met on the schematic)
     - 9.8546 (met on the schematic)
   * - reject_half (ac)
     - at least 8 dB
     - 9.7441 (met on the schematic)
     - 9.8633 (met on the schematic)
     - 9.7248 (met on the schematic)
     - 9.8528 (met on the schematic)
   * - trim_keeps_gain (ac)
     - at most 0.3 dB
     - 0.032301 (met on the schematic)
     - 0.019654 (met on the schematic)
     - 0.049012 (met on the schematic)
     - 0.010212 (met on the schematic)
   * - trim_keeps_q (ac)
     - at most 3 %
     - 0.61418 (met on the schematic)
     - 0.54156 (met on the schematic)
     - 0.86044 (met on the schematic)
     - 0.36155 (met on the schematic)
   * - trim_span (ac)
     - at least 25 %
     - 32.092 (met on the schematic)
     - 31.748 (met on the schematic)
     - 31.52 (met on the schematic)
     - 32.339 (met on the schematic)
   * - trim_step (ac)
     - at most 4 %
     - 2.9791 (met on the schematic)
     - 2.9402 (met on the schematic)
     - 2.91 (met on the schematic)
     - 3.0067 (met on the schematic)
   * - buffer_stability (buffer_loop)
     - at least 60 deg
     - 70.465 (met on the schematic)
     - 67.718 (met on the schematic)
     - 67.487 (met on the schematic)
     - 70.418 (met on the schematic)
   * - cmfb_stability (cmfb_loop)
     - at least 45 deg
     - 75.683 (met on the schematic)
     - 75.031 (met on the schematic)
     - 72.428 (met on the schematic)
     - 77.681 (met on the schematic)
   * - pd_current (pd)
     - at most 1 uA
     - 0.00069191 (met on the schematic)
     - 0.0042808 (met on the schematic)
     - 0.00069204 (met on the schematic)
     - 0.0066486 (met on the schematic)
   * - pd_no_float (pd)
     - at most 20 mV
     - 1.88 (met on the schematic)
     - 0.9 (met on the schematic)
     - 1.85 (met on the schematic)
     - 1.2 (met on the schematic)
   * - active_power (power)
     - at most 150 uW
     - 32.418 (met on the schematic)
     - 32.874 (met on the schematic)
     - 32.69 (met on the schematic)
     - 40.384 (met on the schematic)
   * - bias_startup (startup)
     - at most 5 %
     - 0.80504 (met on the schematic)
     - 0.098292 (met on the schematic)
     - 0.60808 (met on the schematic)
     - 0.8017 (met on the schematic)

.. list-table:: Figures printed by the benches
   :header-rows: 1

   * - Figure
     - slow and cold (ss, -20 C, 1.62 V, res and cap high)
     - fast and hot at low supply (ff, 85 C, 1.62 V, res and cap low)
     - slow transistors, low passives (ss, -20 C, 1.62 V, res and cap low)
     - fast transistors, high passives (ff, 85 C, 1.98 V, res and cap high)
   * - atten_double_db (ac)
     - 9.745
     - 9.864
     - 9.725
     - 9.855
   * - atten_half_db (ac)
     - 9.744
     - 9.863
     - 9.725
     - 9.853
   * - bp_offset_mv (ac)
     - 4.584e-07
     - 3.147e-07
     - 7.95e-08
     - 8.359e-08
   * - f0_error_pct (ac)
     - 0.4209
     - 1.686
     - 0.6115
     - 0.3224
   * - headroom_mv (ac)
     - 47.23
     - 56.7
     - 47.24
     - 58.36
   * - lp_offset_mv (ac)
     - -4.625e-08
     - -3.491e-07
     - -3.186e-07
     - -1.453e-07
   * - peak_gain_db (ac)
     - 17.51
     - 17.53
     - 17.49
     - 17.53
   * - res_tc_factor (ac)
     - 1.123
     - 0.8705
     - 1.11
     - 0.8525
   * - trim_gain_spread_db (ac)
     - 0.0323
     - 0.01965
     - 0.04901
     - 0.01021
   * - trim_q_spread_pct (ac)
     - 0.6142
     - 0.5416
     - 0.8604
     - 0.3616
   * - trim_span_pct (ac)
     - 32.09
     - 31.75
     - 31.52
     - 32.34
   * - trim_step_max_pct (ac)
     - 2.979
     - 2.94
     - 2.91
     - 3.007
   * - loop_dc_gain_db (buffer_loop)
     - 87.61
     - 86.58
     - 87.75
     - 87.63
   * - loop_phase_at_ugf (buffer_loop)
     - -109.5
     - -112.3
     - -112.5
     - -109.6
   * - loop_ugf (buffer_loop)
     - 8.262e+05
     - 8.06e+05
     - 1.037e+06
     - 6.531e+05
   * - loop_ugf_mhz (buffer_loop)
     - 0.8262
     - 0.806
     - 1.037
     - 0.6531
   * - out_offset_mv (buffer_loop)
     - -0.07029
     - -0.07459
     - -0.07029
     - -0.06493
   * - phase_margin_deg (buffer_loop)
     - 70.47
     - 67.72
     - 67.49
     - 70.42
   * - crossover_bp (cmfb_loop)
     - 1.496e+05
     - 1.425e+05
     - 1.848e+05
     - 1.177e+05
   * - crossover_bp_khz (cmfb_loop)
     - 149.6
     - 142.5
     - 184.8
     - 117.7
   * - crossover_lp (cmfb_loop)
     - 2.814e+04
     - 2.689e+04
     - 3.525e+04
     - 2.196e+04
   * - crossover_lp_khz (cmfb_loop)
     - 28.14
     - 26.89
     - 35.25
     - 21.96
   * - phase_at_bp (cmfb_loop)
     - -104.3
     - -105
     - -107.6
     - -102.3
   * - phase_at_lp (cmfb_loop)
     - -90.98
     - -91
     - -91.24
     - -90.81
   * - phase_margin_deg (cmfb_loop)
     - 75.68 / 89.02
     - 75.03 / 89
     - 72.43 / 88.76
     - 77.68 / 89.19
   * - float_mv (pd)
     - 1.88
     - 0.9
     - 1.85
     - 1.2
   * - supply_ua (pd)
     - 0.0006912 / 0.0006919
     - 0.00428 / 0.004281
     - 0.0006917 / 0.000692
     - 0.006648 / 0.006649
   * - active_uw (power)
     - 32.42
     - 32.87
     - 32.69
     - 40.38
   * - bias_error_pct (startup)
     - 0.805
     - 0.09829
     - 0.6081
     - 0.8017
   * - buf_bias (startup)
     - 5.021e-06
     - 5.043e-06
     - 5.027e-06
     - 5.061e-06
   * - buf_final (startup)
     - 5.05e-06
     - 5.046e-06
     - 5.057e-06
     - 5.046e-06
   * - buffer_error_pct (startup)
     - 0.5657
     - 0.0528
     - 0.6081
     - 0.296
   * - cas_bias (startup)
     - 1.609e-07
     - 1.643e-07
     - 1.608e-07
     - 1.664e-07
   * - cas_final (startup)
     - 1.608e-07
     - 1.641e-07
     - 1.608e-07
     - 1.663e-07
   * - load_vsd_mv (startup)
     - 255.3
     - 306.1
     - 255.3
     - 308.1
   * - nlc_final (startup)
     - 1.365
     - 1.314
     - 1.365
     - 1.672
   * - pcas_error_pct (startup)
     - 0.01592
     - 0.09829
     - 0.01548
     - 0.06891
   * - pcas_final (startup)
     - 0.2448
     - 0.3962
     - 0.2448
     - 0.7534
   * - pcas_mv (startup)
     - 244.8
     - 396.2
     - 244.8
     - 753.4
   * - unit_bias (startup)
     - 1.74e-07
     - 1.729e-07
     - 1.74e-07
     - 1.752e-07
   * - unit_error_pct (startup)
     - 0.03915
     - 0.00885
     - 0.03938
     - 0.01153
   * - unit_final (startup)
     - 1.739e-07
     - 1.729e-07
     - 1.739e-07
     - 1.752e-07
   * - vcm_bias (startup)
     - 0.8809
     - 0.8869
     - 0.8867
     - 1.078
   * - vcm_error_pct (startup)
     - 0.805
     - 0.02861
     - 0.02868
     - 0.8017
   * - vcm_final (startup)
     - 0.8881
     - 0.8872
     - 0.887
     - 1.087
   * - vcm_near_time (startup)
     - 0.0003236
     - 0.0002116
     - 0.0002116
     - 0.0003336
   * - vcm_settle_us (startup)
     - 273.6
     - 161.6
     - 161.6
     - 283.6
   * - vdd_final (startup)
     - 1.62
     - 1.62
     - 1.62
     - 1.98

.. list-table:: Operating points that fell back to the transient
   :header-rows: 1

   * - Bench
     - slow and cold (ss, -20 C, 1.62 V, res and cap high)
     - fast and hot at low supply (ff, 85 C, 1.62 V, res and cap low)
     - slow transistors, low passives (ss, -20 C, 1.62 V, res and cap low)
     - fast transistors, high passives (ff, 85 C, 1.98 V, res and cap high)
   * - ac
     - 0
     - 0
     - 0
     - 0
   * - cmfb_loop
     - 0
     - 0
     - 0
     - 0
   * - buffer_loop
     - 0
     - 0
     - 0
     - 0
   * - startup
     - 0
     - 0
     - 0
     - 0
   * - pd
     - 0
     - 0
     - 0
     - 0
   * - power
     - 0
     - 0
     - 0
     - 0

