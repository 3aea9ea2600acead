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
     - 0.40975 (met on the schematic)
     - 0.83221 (met on the schematic)
     - 0.82845 (met on the schematic)
     - 0.10171 (met on the schematic)
   * - peak_gain (ac)
     - at least 16.5, at most 19.5 dB
     - 17.101 (met on the schematic)
     - 17.288 (met on the schematic)
     - 17.134 (met on the schematic)
     - 17.272 (met on the schematic)
   * - reject_double (ac)
     - at least 8 dB
     - 9.2294 (met on the schematic)
     - 9.3675 (met on the schematic)
     - 9.2469 (met on the schematic)
     - 9.3522 (met on the schematic)
   * - reject_half (ac)
     - at least 8 dB
     - 9.228 (met on the schematic)
     - 9.3662 (met on the schematic)
     - 9.2458 (met on the schematic)
     - 9.3503 (met on the schematic)
   * - trim_keeps_gain (ac)
     - at most 0.3 dB
     - 0.059205 (met on the schematic)
     - 0.06477 (met on the schematic)
     - 0.049109 (met on the schematic)
     - 0.065162 (met on the schematic)
   * - trim_keeps_q (ac)
     - at most 3 %
     - 0.43421 (met on the schematic)
     - 0.40713 (met on the schematic)
     - 0.2995 (met on the schematic)
     - 0.47573 (met on the schematic)
   * - trim_span (ac)
     - at least 25 %
     - 36.638 (met on the schematic)
     - 36.233 (met on the schematic)
     - 36.029 (met on the schematic)
     - 36.866 (met on the schematic)
   * - trim_step (ac)
     - at most 4 %
     - 3.6218 (met on the schematic)
     - 3.5581 (met on the schematic)
     - 3.5357 (met on the schematic)
     - 3.651 (met on the schematic)
   * - buffer_stability (buffer_loop)
     - at least 60 deg
     - 70.494 (met on the schematic)
     - 67.726 (met on the schematic)
     - 67.521 (met on the schematic)
     - 70.419 (met on the schematic)
   * - cmfb_stability (cmfb_loop)
     - at least 45 deg
     - 61.582 (met on the schematic)
     - 60.535 (met on the schematic)
     - 56.574 (met on the schematic)
     - 64.866 (met on the schematic)
   * - pd_current (pd)
     - at most 1 uA
     - 0.00070204 (met on the schematic)
     - 0.0043185 (met on the schematic)
     - 0.00070186 (met on the schematic)
     - 0.0066889 (met on the schematic)
   * - pd_no_float (pd)
     - at most 20 mV
     - 1.78 (met on the schematic)
     - 0.93 (met on the schematic)
     - 1.78 (met on the schematic)
     - 1.35 (met on the schematic)
   * - active_power (power)
     - at most 150 uW
     - 32.717 (met on the schematic)
     - 33.294 (met on the schematic)
     - 32.988 (met on the schematic)
     - 40.994 (met on the schematic)
   * - bias_startup (startup)
     - at most 5 %
     - 0.97752 (met on the schematic)
     - 0.22424 (met on the schematic)
     - 0.91179 (met on the schematic)
     - 0.8017 (met on the schematic)

.. list-table:: Figures printed by the benches
   :header-rows: 1

   * - Figure
     - slow and cold (ss, -20 C, 1.62 V, res and cap high)
     - fast and hot at low supply (ff, 85 C, 1.62 V, res and cap low)
     - slow transistors, low passives (ss, -20 C, 1.62 V, res and cap low)
     - fast transistors, high passives (ff, 85 C, 1.98 V, res and cap high)
   * - atten_double_db (ac)
     - 9.229
     - 9.368
     - 9.247
     - 9.352
   * - atten_half_db (ac)
     - 9.228
     - 9.366
     - 9.246
     - 9.35
   * - bp_offset_mv (ac)
     - -4.183e-07
     - -2.478e-07
     - -6.539e-07
     - -5.26e-08
   * - f0_error_pct (ac)
     - 0.4097
     - 0.8322
     - 0.8284
     - 0.1017
   * - headroom_mv (ac)
     - 43.88
     - 101
     - 73.33
     - 101.8
   * - lp_offset_mv (ac)
     - -2.781e-08
     - -2.242e-07
     - 6.262e-07
     - -3.314e-08
   * - peak_gain_db (ac)
     - 17.1
     - 17.29
     - 17.13
     - 17.27
   * - res_tc_factor (ac)
     - 1.123
     - 0.8705
     - 1.11
     - 0.8525
   * - trim_gain_spread_db (ac)
     - 0.0592
     - 0.06477
     - 0.04911
     - 0.06516
   * - trim_q_spread_pct (ac)
     - 0.4342
     - 0.4071
     - 0.2995
     - 0.4757
   * - trim_span_pct (ac)
     - 36.64
     - 36.23
     - 36.03
     - 36.87
   * - trim_step_max_pct (ac)
     - 3.622
     - 3.558
     - 3.536
     - 3.651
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
     - 1.476e+05
     - 1.399e+05
     - 1.771e+05
     - 1.183e+05
   * - crossover_bp_khz (cmfb_loop)
     - 147.6
     - 139.9
     - 177.1
     - 118.3
   * - crossover_lp (cmfb_loop)
     - 3.008e+04
     - 2.874e+04
     - 3.768e+04
     - 2.349e+04
   * - crossover_lp_khz (cmfb_loop)
     - 30.08
     - 28.74
     - 37.68
     - 23.49
   * - phase_at_bp (cmfb_loop)
     - -118.4
     - -119.5
     - -123.4
     - -115.1
   * - phase_at_lp (cmfb_loop)
     - -92.42
     - -92.51
     - -93.07
     - -92.04
   * - phase_margin_deg (cmfb_loop)
     - 61.58 / 87.58
     - 60.53 / 87.49
     - 56.57 / 86.93
     - 64.87 / 87.96
   * - float_mv (pd)
     - 1.78
     - 0.93
     - 1.78
     - 1.35
   * - supply_ua (pd)
     - 0.0006986 / 0.000702
     - 0.004317 / 0.004318
     - 0.0006986 / 0.0007019
     - 0.006686 / 0.006689
   * - active_uw (power)
     - 32.72
     - 33.29
     - 32.99
     - 40.99
   * - bias_error_pct (startup)
     - 0.9775
     - 0.2242
     - 0.9118
     - 0.8017
   * - buf_bias (startup)
     - 5.051e-06
     - 4.995e-06
     - 5.041e-06
     - 5.058e-06
   * - buf_final (startup)
     - 5.002e-06
     - 5.006e-06
     - 4.995e-06
     - 5.042e-06
   * - buffer_error_pct (startup)
     - 0.9775
     - 0.2242
     - 0.9118
     - 0.3089
   * - cas_bias (startup)
     - 1.609e-07
     - 1.644e-07
     - 1.61e-07
     - 1.667e-07
   * - cas_final (startup)
     - 1.612e-07
     - 1.644e-07
     - 1.612e-07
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
     - 0.2082
     - 0.02214
     - 0.1703
     - 0.1361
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
     - 1.731e-07
     - 1.739e-07
     - 1.752e-07
   * - unit_error_pct (startup)
     - 0.3722
     - 0.02958
     - 0.3279
     - 0.01261
   * - unit_final (startup)
     - 1.745e-07
     - 1.731e-07
     - 1.745e-07
     - 1.753e-07
   * - vcm_bias (startup)
     - 0.8809
     - 0.8869
     - 0.8867
     - 1.078
   * - vcm_error_pct (startup)
     - 0.805
     - 0.02861
     - 0.02869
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

