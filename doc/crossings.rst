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
     - 0.0060414 (met on the schematic)
     - 0.67051 (met on the schematic)
     - 0.74956 (met on the schematic)
     - 0.80844 (met on the schematic)
   * - peak_gain (ac)
     - at least 16.5, at most 19.5 dB
     - 17.309 (met on the schematic)
     - 17.404 (met on the schematic)
     - 17.321 (met on the schematic)
     - 17.385 (met on the schematic)
   * - reject_double (ac)
     - at least 8 dB
     - 9.5959 (met on the schematic)
     - 9.7716 (met on the schematic)
     - 9.6037 (met on the schematic)
     - 9.7342 (met on the schematic)
   * - reject_half (ac)
     - at least 8 dB
     - 9.5943 (met on the schematic)
     - 9.7705 (met on the schematic)
     - 9.6024 (met on the schematic)
     - 9.7322 (met on the schematic)
   * - trim_keeps_gain (ac)
     - at most 0.3 dB
     - 0.033164 (met on the schematic)
     - 0.048036 (met on the schematic)
     - 0.028809 (met on the schematic)
     - 0.050418 (met on the schematic)
   * - trim_keeps_q (ac)
     - at most 3 %
     - 0.17112 (met on the schematic)
     - 0.20884 (met on the schematic)
     - 0.20606 (met on the schematic)
     - 0.3059 (met on the schematic)
   * - trim_span (ac)
     - at least 25 %
     - 35.583 (met on the schematic)
     - 35.191 (met on the schematic)
     - 34.977 (met on the schematic)
     - 35.82 (met on the schematic)
   * - trim_step (ac)
     - at most 4 %
     - 3.464 (met on the schematic)
     - 3.4059 (met on the schematic)
     - 3.3844 (met on the schematic)
     - 3.4968 (met on the schematic)
   * - buffer_stability (buffer_loop)
     - at least 60 deg
     - 70.465 (met on the schematic)
     - 67.718 (met on the schematic)
     - 67.487 (met on the schematic)
     - 70.418 (met on the schematic)
   * - cmfb_stability (cmfb_loop)
     - at least 45 deg
     - 74.223 (met on the schematic)
     - 73.466 (met on the schematic)
     - 70.735 (met on the schematic)
     - 76.346 (met on the schematic)
   * - pd_current (pd)
     - at most 1 uA
     - 0.00069196 (met on the schematic)
     - 0.0042964 (met on the schematic)
     - 0.00069202 (met on the schematic)
     - 0.0066639 (met on the schematic)
   * - pd_no_float (pd)
     - at most 20 mV
     - 1.13 (met on the schematic)
     - 0.74 (met on the schematic)
     - 1.15 (met on the schematic)
     - 1.22 (met on the schematic)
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
     - 9.596
     - 9.772
     - 9.604
     - 9.734
   * - atten_half_db (ac)
     - 9.594
     - 9.77
     - 9.602
     - 9.732
   * - bp_offset_mv (ac)
     - -6.645e-08
     - -5.754e-08
     - 3.77e-07
     - -6.949e-08
   * - f0_error_pct (ac)
     - 0.006041
     - 0.6705
     - 0.7496
     - 0.8084
   * - headroom_mv (ac)
     - 47.9
     - 57.25
     - 47.9
     - 58.87
   * - lp_offset_mv (ac)
     - 5.106e-07
     - 1.66e-07
     - -3.367e-07
     - -2.562e-07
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
     - 0.03316
     - 0.04804
     - 0.02881
     - 0.05042
   * - trim_q_spread_pct (ac)
     - 0.1711
     - 0.2088
     - 0.2061
     - 0.3059
   * - trim_span_pct (ac)
     - 35.58
     - 35.19
     - 34.98
     - 35.82
   * - trim_step_max_pct (ac)
     - 3.464
     - 3.406
     - 3.384
     - 3.497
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
     - 1.547e+05
     - 1.471e+05
     - 1.904e+05
     - 1.218e+05
   * - crossover_bp_khz (cmfb_loop)
     - 154.7
     - 147.1
     - 190.4
     - 121.8
   * - crossover_lp (cmfb_loop)
     - 2.928e+04
     - 2.798e+04
     - 3.667e+04
     - 2.285e+04
   * - crossover_lp_khz (cmfb_loop)
     - 29.28
     - 27.98
     - 36.67
     - 22.85
   * - phase_at_bp (cmfb_loop)
     - -105.8
     - -106.5
     - -109.3
     - -103.7
   * - phase_at_lp (cmfb_loop)
     - -91.23
     - -91.28
     - -91.55
     - -91.04
   * - phase_margin_deg (cmfb_loop)
     - 74.22 / 88.77
     - 73.47 / 88.72
     - 70.73 / 88.45
     - 76.35 / 88.96
   * - float_mv (pd)
     - 1.13
     - 0.74
     - 1.15
     - 1.22
   * - supply_ua (pd)
     - 0.0006891 / 0.000692
     - 0.004296 / 0.004296
     - 0.0006886 / 0.000692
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

