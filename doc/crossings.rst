Crossings
=========

Each block's shortest bench was run once at every crossing that the specification's
ranges allow, by ``make crossings`` outside CI. The passive corners come from
``crossings/squelch_biquad_crossings.toml``. Values and status of the rows are
signoff's own, on the schematic netlists. signoff says schematic
where any block of a bench is simulated from its schematic. The drawn gm_cmfb (gm_fb and
gm_f) is simulated from its extracted layout wherever a bench holds it, and the other
blocks from their schematics. A dash is a figure that the bench did not print there.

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
     - 0.054244 (met on the schematic)
     - 0.70876 (met on the schematic)
     - 0.70323 (met on the schematic)
     - 0.75989 (met on the schematic)
   * - peak_gain (ac)
     - at least 16.5, at most 19.5 dB
     - 17.306 (met on the schematic)
     - 17.402 (met on the schematic)
     - 17.319 (met on the schematic)
     - 17.382 (met on the schematic)
   * - reject_double (ac)
     - at least 8 dB
     - 9.5928 (met on the schematic)
     - 9.7699 (met on the schematic)
     - 9.6015 (met on the schematic)
     - 9.7319 (met on the schematic)
   * - reject_half (ac)
     - at least 8 dB
     - 9.5913 (met on the schematic)
     - 9.7688 (met on the schematic)
     - 9.6002 (met on the schematic)
     - 9.7299 (met on the schematic)
   * - trim_keeps_gain (ac)
     - at most 0.3 dB
     - 0.034654 (met on the schematic)
     - 0.049951 (met on the schematic)
     - 0.030524 (met on the schematic)
     - 0.052131 (met on the schematic)
   * - trim_keeps_q (ac)
     - at most 3 %
     - 0.18448 (met on the schematic)
     - 0.23143 (met on the schematic)
     - 0.19219 (met on the schematic)
     - 0.32528 (met on the schematic)
   * - trim_span (ac)
     - at least 25 %
     - 35.569 (met on the schematic)
     - 35.173 (met on the schematic)
     - 34.959 (met on the schematic)
     - 35.805 (met on the schematic)
   * - trim_step (ac)
     - at most 4 %
     - 3.4626 (met on the schematic)
     - 3.4034 (met on the schematic)
     - 3.3813 (met on the schematic)
     - 3.4947 (met on the schematic)
   * - buffer_stability (buffer_loop)
     - at least 60 deg
     - 70.465 (met on the schematic)
     - 67.718 (met on the schematic)
     - 67.487 (met on the schematic)
     - 70.418 (met on the schematic)
   * - cmfb_stability (cmfb_loop)
     - at least 45 deg
     - 74.174 (met on the schematic)
     - 73.403 (met on the schematic)
     - 70.684 (met on the schematic)
     - 76.285 (met on the schematic)
   * - pd_current (pd)
     - at most 1 uA
     - 0.00069204 (met on the schematic)
     - 0.0042965 (met on the schematic)
     - 0.00069202 (met on the schematic)
     - 0.0066641 (met on the schematic)
   * - pd_no_float (pd)
     - at most 20 mV
     - 1.21 (met on the schematic)
     - 0.74 (met on the schematic)
     - 1.21 (met on the schematic)
     - 1.28 (met on the schematic)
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
     - 9.593
     - 9.77
     - 9.601
     - 9.732
   * - atten_half_db (ac)
     - 9.591
     - 9.769
     - 9.6
     - 9.73
   * - bp_offset_mv (ac)
     - 3.662e-07
     - 1.257e-07
     - 6.92e-08
     - -2.516e-07
   * - f0_error_pct (ac)
     - 0.05424
     - 0.7088
     - 0.7032
     - 0.7599
   * - headroom_mv (ac)
     - 47.9
     - 57.25
     - 47.9
     - 58.87
   * - lp_offset_mv (ac)
     - -3.733e-08
     - -2.41e-07
     - -1.221e-06
     - -7.304e-07
   * - peak_gain_db (ac)
     - 17.31
     - 17.4
     - 17.32
     - 17.38
   * - res_tc_factor (ac)
     - 1.123
     - 0.8705
     - 1.11
     - 0.8525
   * - trim_gain_spread_db (ac)
     - 0.03465
     - 0.04995
     - 0.03052
     - 0.05213
   * - trim_q_spread_pct (ac)
     - 0.1845
     - 0.2314
     - 0.1922
     - 0.3253
   * - trim_span_pct (ac)
     - 35.57
     - 35.17
     - 34.96
     - 35.81
   * - trim_step_max_pct (ac)
     - 3.463
     - 3.403
     - 3.381
     - 3.495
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
     - 1.545e+05
     - 1.469e+05
     - 1.902e+05
     - 1.217e+05
   * - crossover_bp_khz (cmfb_loop)
     - 154.5
     - 146.9
     - 190.2
     - 121.7
   * - crossover_lp (cmfb_loop)
     - 2.927e+04
     - 2.797e+04
     - 3.665e+04
     - 2.285e+04
   * - crossover_lp_khz (cmfb_loop)
     - 29.27
     - 27.97
     - 36.65
     - 22.85
   * - phase_at_bp (cmfb_loop)
     - -105.8
     - -106.6
     - -109.3
     - -103.7
   * - phase_at_lp (cmfb_loop)
     - -91.24
     - -91.28
     - -91.56
     - -91.04
   * - phase_margin_deg (cmfb_loop)
     - 74.17 / 88.76
     - 73.4 / 88.72
     - 70.68 / 88.44
     - 76.28 / 88.96
   * - float_mv (pd)
     - 1.21
     - 0.74
     - 1.21
     - 1.28
   * - supply_ua (pd)
     - 0.0006918 / 0.000692
     - 0.004296 / 0.004296
     - 0.000689 / 0.000692
     - 0.006664 / 0.006664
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

