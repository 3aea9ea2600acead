Crossings
=========

Each block's shortest bench was run once at every crossing that the specification's
ranges allow, by ``make crossings`` outside CI. The passive corners come from
``crossings/squelch_biquad_crossings.toml``. Values and status of the rows are
signoff's own, on the schematic netlists. signoff says schematic
where any block of a bench is simulated from its schematic. The drawn gm_cmfb (gm_fb and
gm_f), gm_in, gm_q and both trim arrays are simulated from their extracted layouts
wherever a bench holds them, and the other blocks from their schematics. A dash is a
figure that the bench did not print there.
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
     - 0.6222 (met on the schematic)
     - 0.74097 (met on the schematic)
     - 0.84474 (met on the schematic)
     - 0.82391 (met on the schematic)
   * - peak_gain (ac)
     - at least 16.5, at most 19.5 dB
     - 17.887 (met on the schematic)
     - 18.133 (met on the schematic)
     - 17.988 (met on the schematic)
     - 18.079 (met on the schematic)
   * - q_factor (ac)
     - at least 1.95, at most 2.1 
     - 1.9992 (met on the schematic)
     - 2.0185 (met on the schematic)
     - 1.9962 (met on the schematic)
     - 2.0184 (met on the schematic)
   * - reject_double (ac)
     - at least 8 dB
     - 9.996 (met on the schematic)
     - 10.072 (met on the schematic)
     - 9.9841 (met on the schematic)
     - 10.072 (met on the schematic)
   * - reject_half (ac)
     - at least 8 dB
     - 9.9957 (met on the schematic)
     - 10.07 (met on the schematic)
     - 9.9833 (met on the schematic)
     - 10.07 (met on the schematic)
   * - trim_keeps_gain (ac)
     - at most 0.3 dB
     - 0.15021 (met on the schematic)
     - 0.15632 (met on the schematic)
     - 0.14488 (met on the schematic)
     - 0.15031 (met on the schematic)
   * - trim_keeps_q (ac)
     - at most 3 %
     - 0.29977 (met on the schematic)
     - 0.086819 (met on the schematic)
     - 0.32865 (met on the schematic)
     - 0.31217 (met on the schematic)
   * - trim_span (ac)
     - at least 25 %
     - 36.767 (met on the schematic)
     - 36.029 (met on the schematic)
     - 35.674 (met on the schematic)
     - 37.038 (met on the schematic)
   * - trim_step (ac)
     - at most 4 %
     - 3.7059 (met on the schematic)
     - 3.6044 (met on the schematic)
     - 3.5707 (met on the schematic)
     - 3.7373 (met on the schematic)
   * - buffer_stability (buffer_loop)
     - at least 60 deg
     - 70.494 (met on the schematic)
     - 67.726 (met on the schematic)
     - 67.521 (met on the schematic)
     - 70.419 (met on the schematic)
   * - cmfb_stability (cmfb_loop)
     - at least 45 deg
     - 59.473 (met on the schematic)
     - 58.662 (met on the schematic)
     - 54.69 (met on the schematic)
     - 62.834 (met on the schematic)
   * - pd_current (pd)
     - at most 1 uA
     - 0.0016284 (met on the schematic)
     - 0.0094138 (met on the schematic)
     - 0.0016278 (met on the schematic)
     - 0.015524 (met on the schematic)
   * - pd_no_float (pd)
     - at most 20 mV
     - 6.68 (met on the schematic)
     - 3.1 (met on the schematic)
     - 5.89 (met on the schematic)
     - 5.69 (met on the schematic)
   * - active_power (power)
     - at most 150 uW
     - 32.723 (met on the schematic)
     - 33.301 (met on the schematic)
     - 32.994 (met on the schematic)
     - 41.001 (met on the schematic)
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
     - 9.996
     - 10.07
     - 9.984
     - 10.07
   * - atten_half_db (ac)
     - 9.996
     - 10.07
     - 9.983
     - 10.07
   * - best_code (ac)
     - 1
     - 27
     - 18
     - 8
   * - bp_common_mv (ac)
     - 9.725
     - 7.484
     - 9.716
     - 7.054
   * - bp_offset_mv (ac)
     - 6.243e-05
     - -3.187e-05
     - 3.99e-06
     - 1.619e-05
   * - f0_error_pct (ac)
     - 0.6222
     - 0.741
     - 0.8447
     - 0.8239
   * - f0_hz (ac)
     - 9938
     - 1.007e+04
     - 1.008e+04
     - 9918
   * - headroom_mv (ac)
     - 27.92
     - 89.87
     - 27.12
     - 101.7
   * - lp_common_mv (ac)
     - 9.849
     - 7.717
     - 9.858
     - 7.262
   * - lp_offset_mv (ac)
     - -0.000466
     - 5.722e-05
     - 5.273e-06
     - -1.865e-05
   * - peak_gain_db (ac)
     - 17.89
     - 18.13
     - 17.99
     - 18.08
   * - q_factor (ac)
     - 1.999
     - 2.018
     - 1.996
     - 2.018
   * - res_tc_factor (ac)
     - 1.123
     - 0.8705
     - 1.11
     - 0.8525
   * - trim_gain_spread_db (ac)
     - 0.1502
     - 0.1563
     - 0.1449
     - 0.1503
   * - trim_q_spread_pct (ac)
     - 0.2998
     - 0.08682
     - 0.3287
     - 0.3122
   * - trim_span_pct (ac)
     - 36.77
     - 36.03
     - 35.67
     - 37.04
   * - trim_step_max_pct (ac)
     - 3.706
     - 3.604
     - 3.571
     - 3.737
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
     - 1.464e+05
     - 1.37e+05
     - 1.726e+05
     - 1.178e+05
   * - crossover_bp_khz (cmfb_loop)
     - 146.4
     - 137
     - 172.6
     - 117.8
   * - crossover_lp (cmfb_loop)
     - 3.122e+04
     - 2.968e+04
     - 3.873e+04
     - 2.442e+04
   * - crossover_lp_khz (cmfb_loop)
     - 31.22
     - 29.68
     - 38.73
     - 24.42
   * - phase_at_bp (cmfb_loop)
     - -120.5
     - -121.3
     - -125.3
     - -117.2
   * - phase_at_lp (cmfb_loop)
     - -93.05
     - -93.26
     - -93.84
     - -92.66
   * - phase_margin_deg (cmfb_loop)
     - 59.47 / 86.95
     - 58.66 / 86.74
     - 54.69 / 86.16
     - 62.83 / 87.34
   * - float_mv (pd)
     - 6.68
     - 3.1
     - 5.89
     - 5.69
   * - supply_ua (pd)
     - 0.001627 / 0.001628
     - 0.009414 / 0.009413
     - 0.001626 / 0.001628
     - 0.01552 / 0.01552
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

