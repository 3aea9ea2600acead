Crossings
=========

Each block's shortest bench was run once at every crossing that the specification's
ranges allow, by ``make crossings`` outside CI. The passive corners come from
``crossings/squelch_biquad_crossings.toml``. Values and status of the rows are
signoff's own, on the schematic netlists. signoff says schematic
where any block of a bench is simulated from its schematic. The drawn gm_cmfb (gm_fb and
gm_f) is simulated from its extracted layout wherever a bench holds it, and the other
blocks from their schematics. A dash is a figure that the bench did not print there.
Every crossing runs band 0 with the input at 0.55 VDD, so the rows of the project's own
that set a band or an input level are left out.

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
     - 1.3452 (met on the schematic)
     - 0.029067 (met on the schematic)
     - 0.0040345 (met on the schematic)
     - 0.69753 (met on the schematic)
   * - peak_gain (ac)
     - at least 16.5, at most 19.5 dB
     - 17.056 (met on the schematic)
     - 17.343 (met on the schematic)
     - 17.173 (met on the schematic)
     - 17.275 (met on the schematic)
   * - reject_double (ac)
     - at least 8 dB
     - 9.1464 (met on the schematic)
     - 9.3011 (met on the schematic)
     - 9.1834 (met on the schematic)
     - 9.273 (met on the schematic)
   * - reject_half (ac)
     - at least 8 dB
     - 9.1449 (met on the schematic)
     - 9.2996 (met on the schematic)
     - 9.182 (met on the schematic)
     - 9.2711 (met on the schematic)
   * - trim_keeps_gain (ac)
     - at most 0.3 dB
     - 0.13303 (met on the schematic)
     - 0.13853 (met on the schematic)
     - 0.1306 (met on the schematic)
     - 0.13165 (met on the schematic)
   * - trim_keeps_q (ac)
     - at most 3 %
     - 0.86853 (met on the schematic)
     - 0.792 (met on the schematic)
     - 0.70428 (met on the schematic)
     - 0.88793 (met on the schematic)
   * - trim_span (ac)
     - at least 25 %
     - 36.452 (met on the schematic)
     - 36.018 (met on the schematic)
     - 35.799 (met on the schematic)
     - 36.697 (met on the schematic)
   * - trim_step (ac)
     - at most 4 %
     - 3.5913 (met on the schematic)
     - 3.5314 (met on the schematic)
     - 3.5025 (met on the schematic)
     - 3.6228 (met on the schematic)
   * - buffer_stability (buffer_loop)
     - at least 60 deg
     - 70.494 (met on the schematic)
     - 67.726 (met on the schematic)
     - 67.521 (met on the schematic)
     - 70.419 (met on the schematic)
   * - cmfb_stability (cmfb_loop)
     - at least 45 deg
     - 61.786 (met on the schematic)
     - 60.792 (met on the schematic)
     - 56.857 (met on the schematic)
     - 65.035 (met on the schematic)
   * - pd_current (pd)
     - at most 1 uA
     - 0.0012641 (met on the schematic)
     - 0.0091588 (met on the schematic)
     - 0.0012639 (met on the schematic)
     - 0.014544 (met on the schematic)
   * - pd_no_float (pd)
     - at most 20 mV
     - 5.3 (met on the schematic)
     - 3.32 (met on the schematic)
     - 5.22 (met on the schematic)
     - 4.24 (met on the schematic)
   * - active_power (power)
     - at most 150 uW
     - 32.723 (met on the schematic)
     - 33.3 (met on the schematic)
     - 32.993 (met on the schematic)
     - 41 (met on the schematic)
   * - bias_startup (startup)
     - at most 5 %
     - 1.1858 (met on the schematic)
     - 0.12958 (met on the schematic)
     - 1.5709 (met on the schematic)
     - 0.8017 (met on the schematic)

.. list-table:: Figures printed by the benches
   :header-rows: 1

   * - Figure
     - slow and cold (ss, -20 C, 1.62 V, res and cap high)
     - fast and hot at low supply (ff, 85 C, 1.62 V, res and cap low)
     - slow transistors, low passives (ss, -20 C, 1.62 V, res and cap low)
     - fast transistors, high passives (ff, 85 C, 1.98 V, res and cap high)
   * - atten_double_db (ac)
     - 9.146
     - 9.301
     - 9.183
     - 9.273
   * - atten_half_db (ac)
     - 9.145
     - 9.3
     - 9.182
     - 9.271
   * - best_code (ac)
     - 1
     - 28
     - 19
     - 8
   * - bp_common_mv (ac)
     - 9.733
     - 7.507
     - 9.717
     - 7.075
   * - bp_offset_mv (ac)
     - -1.02e-07
     - 8.555e-08
     - -5.108e-07
     - -1.965e-08
   * - f0_error_pct (ac)
     - 1.345
     - 0.02907
     - 0.004035
     - 0.6975
   * - headroom_mv (ac)
     - 47.19
     - 100.8
     - 73.37
     - 101.6
   * - lp_common_mv (ac)
     - 9.87
     - 7.725
     - 9.862
     - 7.241
   * - lp_offset_mv (ac)
     - 2.8e-06
     - -2.603e-06
     - -5.599e-07
     - 8.809e-07
   * - peak_gain_db (ac)
     - 17.06
     - 17.34
     - 17.17
     - 17.28
   * - res_tc_factor (ac)
     - 1.123
     - 0.8705
     - 1.11
     - 0.8525
   * - trim_gain_spread_db (ac)
     - 0.133
     - 0.1385
     - 0.1306
     - 0.1317
   * - trim_q_spread_pct (ac)
     - 0.8685
     - 0.792
     - 0.7043
     - 0.8879
   * - trim_span_pct (ac)
     - 36.45
     - 36.02
     - 35.8
     - 36.7
   * - trim_step_max_pct (ac)
     - 3.591
     - 3.531
     - 3.502
     - 3.623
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
     - 8.26e+05
     - 8.058e+05
     - 1.037e+06
     - 6.529e+05
   * - loop_ugf_mhz (buffer_loop)
     - 0.826
     - 0.8058
     - 1.037
     - 0.6529
   * - out_offset_mv (buffer_loop)
     - -0.07016
     - -0.07459
     - -0.07016
     - -0.06493
   * - phase_margin_deg (buffer_loop)
     - 70.49
     - 67.73
     - 67.52
     - 70.42
   * - crossover_bp (cmfb_loop)
     - 1.457e+05
     - 1.379e+05
     - 1.744e+05
     - 1.169e+05
   * - crossover_bp_khz (cmfb_loop)
     - 145.7
     - 137.9
     - 174.4
     - 116.9
   * - crossover_lp (cmfb_loop)
     - 3.007e+04
     - 2.873e+04
     - 3.767e+04
     - 2.348e+04
   * - crossover_lp_khz (cmfb_loop)
     - 30.07
     - 28.73
     - 37.67
     - 23.48
   * - phase_at_bp (cmfb_loop)
     - -118.2
     - -119.2
     - -123.1
     - -115
   * - phase_at_lp (cmfb_loop)
     - -92.45
     - -92.54
     - -93.11
     - -92.06
   * - phase_margin_deg (cmfb_loop)
     - 61.79 / 87.55
     - 60.79 / 87.46
     - 56.86 / 86.89
     - 65.03 / 87.94
   * - float_mv (pd)
     - 5.3
     - 3.32
     - 5.22
     - 4.24
   * - supply_ua (pd)
     - 0.001262 / 0.001264
     - 0.009154 / 0.009159
     - 0.001263 / 0.001264
     - 0.01454 / 0.01454
   * - active_uw (power)
     - 32.72
     - 33.3
     - 32.99
     - 41
   * - bias_error_pct (startup)
     - 1.186
     - 0.1296
     - 1.571
     - 0.8017
   * - buf_bias (startup)
     - 5.085e-06
     - 5.057e-06
     - 5.115e-06
     - 5.06e-06
   * - buf_final (startup)
     - 5.025e-06
     - 5.05e-06
     - 5.036e-06
     - 5.048e-06
   * - buffer_error_pct (startup)
     - 1.186
     - 0.1296
     - 1.571
     - 0.2267
   * - cas_bias (startup)
     - 1.608e-07
     - 1.64e-07
     - 1.607e-07
     - 1.667e-07
   * - cas_final (startup)
     - 1.609e-07
     - 1.641e-07
     - 1.609e-07
     - 1.669e-07
   * - load_vsd_mv (startup)
     - 341.2
     - 410.8
     - 341.2
     - 414.2
   * - nlc_final (startup)
     - 1.279
     - 1.209
     - 1.279
     - 1.566
   * - pcas_error_pct (startup)
     - 0.1037
     - 0.07129
     - 0.1516
     - 0.1049
   * - pcas_final (startup)
     - 0.1397
     - 0.2667
     - 0.1397
     - 0.6222
   * - pcas_mv (startup)
     - 139.7
     - 266.7
     - 139.7
     - 622.2
   * - unit_bias (startup)
     - 1.738e-07
     - 1.728e-07
     - 1.737e-07
     - 1.752e-07
   * - unit_error_pct (startup)
     - 0.05419
     - 0.01853
     - 0.0118
     - 0.03471
   * - unit_final (startup)
     - 1.737e-07
     - 1.727e-07
     - 1.737e-07
     - 1.752e-07
   * - vcm_bias (startup)
     - 0.8809
     - 0.8869
     - 0.8867
     - 1.078
   * - vcm_error_pct (startup)
     - 0.805
     - 0.02861
     - 0.02863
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

