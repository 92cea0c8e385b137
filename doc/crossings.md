# Each block's bench at the crossings

Written by `make crossings` (tools/simlog.py): each block's shortest bench
(ota, bias, tgate, comp, rztrim, strobe, pd) and the wake, loop and model benches,
once each, at the crossings of the specification's ranges, from
crossings/crossings.toml (the stage's configuration with four corners added):
  x_ss_hot   ss, 1.7 V, 85 C, res and cap high (slow and hot)
  x_ff_lowv  ff, 1.7 V, 85 C, res and cap low (fast and hot at low supply)
  x_ss_rclo  ss, 1.7 V, -40 C, res and cap low (passives against transistors)
  x_ff_rchi  ff, 1.9 V, 85 C, res and cap high (passives against transistors)
gs_ota and gs_rztrim as crossings/crossings.toml gives them (extracted once
drawn), the other blocks schematic with junction areas and estimated wire
loads (the run line below says which). Every figure that each bench printed
is listed (where the tool shortened a line, how many it left out); a run that failed is listed with its
reason. Rows: the sign-off rows of those benches, judged at these corners,
are in the log (build/crossings/crossings.log) and summarised below the
tables by `make crossings`.

Run: make crossings, a1e5181, 2026-12-26; gs_ota and gs_rztrim extracted, the rest schematic. Its ota bench at x_ss_rclo stopped at signoff's 30-minute time-out while five model runs shared the machine (listed as failed below); rerun alone on the same commit's circuits (signoff sim crossings/crossings.toml ota --corner x_ss_rclo, its log build/crossings/ota_x_ss_rclo.log), listed after it


### wake

| Corner | Figures |
|---|---|
| x_ss_hot | o30 = 1.1001, ofin = 1.1001, o32 = 0.35037, vi30 = 0.85, vi32 = 0.475, vr30 = 0.6, vr32 = 0.6, tlo = 1.2261e-05, b3 = 1.7, b2 = 0, b1 = 1.7, b0 = 0, rdy = 1.7, iavg = -0.00029655, vdd_v = 1.7, err_pct = 0.0056, t_settle_ns = 35.76, t_wake_us = 11.251, gain_err_pct = 0.031973, i_active_ua = 296.55, code = 10, ready_v = 1.7, out_final_v = 1.1001, offset_mv = 0.2479, offset_abs_mv = 0.2479, thi = none |
| x_ff_lowv | o30 = 1.0944, ofin = 1.0944, o32 = 0.34498, vi30 = 0.85, vi32 = 0.475, vr30 = 0.6, vr32 = 0.6, tlo = 1.225e-05, b3 = 1.7, b2 = 1.7, b1 = 1.7, b0 = 1.7, rdy = 1.7, iavg = -0.00041214, vdd_v = 1.7, err_pct = 0.001, t_settle_ns = 24.87, t_wake_us = 11.24, gain_err_pct = 0.082733, i_active_ua = 412.14, code = 15, ready_v = 1.7, out_final_v = 1.0944, offset_mv = -5.3255, offset_abs_mv = 5.3255, thi = none |
| x_ss_rclo | o30 = 1.102, ofin = 1.1019, o32 = 0.35176, vi30 = 0.85, vi32 = 0.475, vr30 = 0.6, vr32 = 0.6, thi = 1.2253e-05, tlo = 1.2241e-05, b3 = 1.7, b2 = 1.7, b1 = 1.7, b0 = 1.7, rdy = 1.7, iavg = -0.00032956, vdd_v = 1.7, err_pct = 0.0142, t_settle_ns = 27.15, t_wake_us = 11.242, gain_err_pct = 0.02972, i_active_ua = 329.56, code = 15, ready_v = 1.7, out_final_v = 1.1019, offset_mv = 1.8665, offset_abs_mv = 1.8665 |
| x_ff_rchi | o30 = 1.0971, ofin = 1.0971, o32 = 0.34761, vi30 = 0.85, vi32 = 0.475, vr30 = 0.6, vr32 = 0.6, tlo = 1.2264e-05, b3 = 0, b2 = 1.9, b1 = 0, b0 = 0, rdy = 1.9, iavg = -0.00027279, vdd_v = 1.9, err_pct = 0.0076, t_settle_ns = 38.29, t_wake_us = 11.253, gain_err_pct = 0.068813, i_active_ua = 272.8, code = 4, ready_v = 1.9, out_final_v = 1.0971, offset_mv = -2.6437, offset_abs_mv = 2.6437, thi = none |

### loop

| Corner | Figures |
|---|---|
| x_ss_hot | pm_deg = 77.579, code = 11, fc_mhz = 18.886, ready_v = 1.7 |
| x_ff_lowv | pm_deg = 75.626, code = 15, fc_mhz = 25.883, ready_v = 1.7 |
| x_ss_rclo | pm_deg = 74.341, code = 15, fc_mhz = 32.831, ready_v = 1.7 |
| x_ff_rchi | pm_deg = 75.593, code = 4, fc_mhz = 16.25, ready_v = 1.9 |

### ota

| Corner | Figures |
|---|---|
| x_ss_hot | vd0 = -0.00021977, gain_db = 72.701, pm_min_deg = 53.717, ugf_mhz = 18.448, i_ota_ua = 274.84, pm_phi2_c0 = 73.973, pm_phi2_c1 = 74.145, pm_phi2_c2 = 74.413, pm_phi2_c3 = 74.59, pm_phi2_c4 = 74.904, pm_phi2_c5 = 75.076, pm_phi2_c6 = 75.257, pm_phi2_c7 = 75.418, pm_phi2_c8 = 76.007, pm_phi2_c9 = 76.172, pm_phi2_c10 = 76.404, pm_phi2_c11 = 76.567, pm_phi2_c12 = 76.892, pm_phi2_c13 = 77.05, pm_phi2_c14 = 77.282, pm_phi2_c15 = 77.438, pm_phi1_c0 = 53.717, pm_phi1_c1 = 54.08, pm_phi1_c2 = 54.539, pm_phi1_c3 = 54.904, pm_phi1_c4 = 55.576, pm_phi1_c5 = 55.945, pm_phi1_c6 = 56.44, pm_phi1_c7 = 56.815, pm_phi1_c8 = 57.857, and 7 more (in the run's own log) |
| x_ff_lowv | vd0 = -0.00039557, gain_db = 66.989, pm_min_deg = 48.735, ugf_mhz = 25.188, i_ota_ua = 382.87, pm_phi2_c0 = 71.757, pm_phi2_c1 = 71.894, pm_phi2_c2 = 72.098, pm_phi2_c3 = 72.232, pm_phi2_c4 = 72.732, pm_phi2_c5 = 72.658, pm_phi2_c6 = 72.862, pm_phi2_c7 = 72.991, pm_phi2_c8 = 73.48, pm_phi2_c9 = 73.607, pm_phi2_c10 = 73.812, pm_phi2_c11 = 73.938, pm_phi2_c12 = 74.235, pm_phi2_c13 = 74.359, pm_phi2_c14 = 74.564, pm_phi2_c15 = 74.686, pm_phi1_c0 = 48.735, pm_phi1_c1 = 49.007, pm_phi1_c2 = 49.442, pm_phi1_c3 = 49.721, pm_phi1_c4 = 50.348, pm_phi1_c5 = 50.617, pm_phi1_c6 = 51.016, pm_phi1_c7 = 51.309, pm_phi1_c8 = 52.277, and 7 more (in the run's own log) |
| x_ss_rclo | FAILED: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/signoff/spec/ota/x_ss_rclo/run.log |
| x_ff_rchi | vd0 = -0.0001802, gain_db = 69.943, pm_min_deg = 54.301, ugf_mhz = 16.067, i_ota_ua = 252.06, pm_phi2_c0 = 73.703, pm_phi2_c1 = 73.938, pm_phi2_c2 = 74.195, pm_phi2_c3 = 74.424, pm_phi2_c4 = 74.766, pm_phi2_c5 = 74.989, pm_phi2_c6 = 75.249, pm_phi2_c7 = 75.466, pm_phi2_c8 = 76.06, pm_phi2_c9 = 76.27, pm_phi2_c10 = 76.535, pm_phi2_c11 = 76.741, pm_phi2_c12 = 77.106, pm_phi2_c13 = 77.306, pm_phi2_c14 = 77.574, pm_phi2_c15 = 77.77, pm_phi1_c0 = 54.301, pm_phi1_c1 = 54.76, pm_phi1_c2 = 55.405, pm_phi1_c3 = 55.861, pm_phi1_c4 = 56.731, pm_phi1_c5 = 57.193, pm_phi1_c6 = 57.788, pm_phi1_c7 = 58.256, pm_phi1_c8 = 59.641, and 7 more (in the run's own log) |
| x_ss_rclo | vd0 = -0.00019881, gain_db = 75.278, pm_min_deg = 47.591, ugf_mhz = 31.783, i_ota_ua = 304.77, pm_phi2_c0 = 70.655, pm_phi2_c1 = 70.757, pm_phi2_c2 = 70.945, pm_phi2_c3 = 71.046, pm_phi2_c4 = 71.324, pm_phi2_c5 = 71.426, pm_phi2_c6 = 71.611, pm_phi2_c7 = 71.714, pm_phi2_c8 = 72.164, pm_phi2_c9 = 72.267, pm_phi2_c10 = 72.45, pm_phi2_c11 = 72.554, pm_phi2_c12 = 72.823, pm_phi2_c13 = 72.928, pm_phi2_c14 = 73.108, pm_phi2_c15 = 73.214, pm_phi1_c0 = 47.591, pm_phi1_c1 = 47.824, pm_phi1_c2 = 48.151, pm_phi1_c3 = 48.389, pm_phi1_c4 = 48.837, pm_phi1_c5 = 49.08, pm_phi1_c6 = 49.373, pm_phi1_c7 = 49.621, pm_phi1_c8 = 50.351, and 7 more (in the run's own log) |

### pd

| Corner | Figures |
|---|---|
| x_ss_hot | ipd = -1.5754e-09, i_pd_ua = 0.0015754 |
| x_ff_lowv | ipd = -2.9351e-08, i_pd_ua = 0.029351 |
| x_ss_rclo | ipd = -2.6692e-10, i_pd_ua = 0.00026692 |
| x_ff_rchi | ipd = -4.0697e-08, i_pd_ua = 0.040696 |

### model

| Corner | Figures |
|---|---|
| x_ss_hot | agree_pct = 1.3037, cal_over_best_pct = 25.154, landing_off_codes = 0, wake_code = 10, cal_over_best_noiseless_pct = 12.691, overshoot_model_pct = 0.016525, overshoot_tran_pct = 0.023856, model_code = 10, model_best_code = 5, model_settle_ns = 36.138, tran_settle_ns = 35.673, stat_wakes = 400, stat_sigma_vos_mv = 0.268, stat_sigma_dec_mv = 0.93421, model_t_settle_ns_c0 = 44.655, model_t_settle_ns_c1 = 42.848, model_t_settle_ns_c2 = 42.919, model_t_settle_ns_c3 = 39.421, model_t_settle_ns_c4 = 41.153, model_t_settle_ns_c5 = 32.068, model_t_settle_ns_c6 = 32.797, model_t_settle_ns_c7 = 33.39, model_t_settle_ns_c8 = 35.094, model_t_settle_ns_c9 = 35.378, model_t_settle_ns_c10 = 36.138, model_t_settle_ns_c11 = 37.093, model_t_settle_ns_c12 = 37.846, model_t_settle_ns_c13 = 38.612, model_t_settle_ns_c14 = 39.364, model_t_settle_ns_c15 = 40.135, and 139 more (in the run's own log) |
| x_ff_lowv | agree_pct = 2.6536, cal_over_best_pct = 32.262, landing_off_codes = 1, wake_code = 15, cal_over_best_noiseless_pct = 12.033, overshoot_model_pct = 0.027295, overshoot_tran_pct = 0.03036, model_code = 14, model_best_code = 9, model_settle_ns = 25.005, tran_settle_ns = 24.358, stat_wakes = 400, stat_sigma_vos_mv = 0.268, stat_sigma_dec_mv = 1.1014, model_t_settle_ns_c0 = 32.679, model_t_settle_ns_c1 = 32.096, model_t_settle_ns_c2 = 32.183, model_t_settle_ns_c3 = 31.349, model_t_settle_ns_c4 = 32.001, model_t_settle_ns_c5 = 30.981, model_t_settle_ns_c6 = 30.894, model_t_settle_ns_c7 = 29.52, model_t_settle_ns_c8 = 30.142, model_t_settle_ns_c9 = 22.319, model_t_settle_ns_c10 = 22.763, model_t_settle_ns_c11 = 23.063, model_t_settle_ns_c12 = 23.971, model_t_settle_ns_c13 = 24.294, model_t_settle_ns_c14 = 25.005, model_t_settle_ns_c15 = 25.096, and 139 more (in the run's own log) |
| x_ss_rclo | agree_pct = 0.51888, cal_over_best_pct = 0.87064, landing_off_codes = 0, wake_code = 15, cal_over_best_noiseless_pct = 0, overshoot_model_pct = 0.51109, overshoot_tran_pct = 0.53934, model_code = 15, model_best_code = 15, model_settle_ns = 27.013, tran_settle_ns = 27.154, stat_wakes = 400, stat_sigma_vos_mv = 0.309, stat_sigma_dec_mv = 0.64398, model_t_settle_ns_c0 = 28.075, model_t_settle_ns_c1 = 27.966, model_t_settle_ns_c2 = 27.84, model_t_settle_ns_c3 = 27.741, model_t_settle_ns_c4 = 27.845, model_t_settle_ns_c5 = 27.712, model_t_settle_ns_c6 = 27.863, model_t_settle_ns_c7 = 27.719, model_t_settle_ns_c8 = 27.834, model_t_settle_ns_c9 = 27.664, model_t_settle_ns_c10 = 27.734, model_t_settle_ns_c11 = 27.551, model_t_settle_ns_c12 = 27.449, model_t_settle_ns_c13 = 27.248, model_t_settle_ns_c14 = 27.21, model_t_settle_ns_c15 = 27.013, and 139 more (in the run's own log) |
| x_ff_rchi | agree_pct = 3.213, cal_over_best_pct = 27.927, landing_off_codes = 2, wake_code = 4, cal_over_best_noiseless_pct = 2.1011, overshoot_model_pct = 0.063166, overshoot_tran_pct = 0.068627, model_code = 2, model_best_code = 1, model_settle_ns = 37.571, tran_settle_ns = 36.402, stat_wakes = 400, stat_sigma_vos_mv = 0.309, stat_sigma_dec_mv = 0.95144, model_t_settle_ns_c0 = 47.17, model_t_settle_ns_c1 = 36.798, model_t_settle_ns_c2 = 37.571, model_t_settle_ns_c3 = 38.621, model_t_settle_ns_c4 = 39.8, model_t_settle_ns_c5 = 40.536, model_t_settle_ns_c6 = 40.9, model_t_settle_ns_c7 = 42.858, model_t_settle_ns_c8 = 43.077, model_t_settle_ns_c9 = 44.586, model_t_settle_ns_c10 = 45.137, model_t_settle_ns_c11 = 46.492, model_t_settle_ns_c12 = 47.075, model_t_settle_ns_c13 = 47.999, model_t_settle_ns_c14 = 48.75, model_t_settle_ns_c15 = 49.524, and 139 more (in the run's own log) |

### bias

| Corner | Figures |
|---|---|
| x_ss_hot | ioa_fin = 0.00027484, iob_fin = 0.00027484, iba_fin = 1.939e-05, iba_pd = 3.4308e-11, t_start_us = 2.7125, t_start_pd_us = 2.7125, t_start_ramp_us = 1.117, t_ramp_half_us = 7.7517, i_ota_ua = 274.84, i_bias_ua = 19.39, iref_ua = 9.6951, i_bias_pd_na = 0.034308 |
| x_ff_lowv | ioa_fin = 0.00038287, iob_fin = 0.00038287, iba_fin = 2.7069e-05, iba_pd = 5.2693e-11, t_start_us = 1.7483, t_start_pd_us = 1.7483, t_start_ramp_us = 0.589, t_ramp_half_us = 7.5056, i_ota_ua = 382.87, i_bias_ua = 27.069, iref_ua = 13.535, i_bias_pd_na = 0.052693 |
| x_ss_rclo | ioa_fin = 0.00030477, iob_fin = 0.00030477, iba_fin = 2.2589e-05, iba_pd = 1.1143e-11, t_start_us = 1.7749, t_start_pd_us = 1.7749, t_start_ramp_us = 0.567, t_ramp_half_us = 8.8244, i_ota_ua = 304.77, i_bias_ua = 22.589, iref_ua = 11.295, i_bias_pd_na = 0.011143 |
| x_ff_rchi | ioa_fin = 0.00025206, iob_fin = 0.00025206, iba_fin = 1.7661e-05, iba_pd = 5.5861e-11, t_start_us = 2.8497, t_start_pd_us = 2.8497, t_start_ramp_us = 1.297, t_ramp_half_us = 6.6865, i_ota_ua = 252.06, i_bias_ua = 17.661, iref_ua = 8.8307, i_bias_pd_na = 0.055861 |

### tgate

| Corner | Figures |
|---|---|
| x_ss_hot | ron_sig_ohm = 558.14, ron_rst_ohm = 169.25, ron_ref_ohm = 510.02 |
| x_ff_lowv | ron_sig_ohm = 357.01, ron_rst_ohm = 121.43, ron_ref_ohm = 338.18 |
| x_ss_rclo | ron_sig_ohm = 813.78, ron_rst_ohm = 114.62, ron_ref_ohm = 372.33 |
| x_ff_rchi | ron_sig_ohm = 266.48, ron_rst_ohm = 94.137, ron_ref_ohm = 262.14 |

### comp

| Corner | Figures |
|---|---|
| x_ss_hot | vos_mv = 0.0039062, err_mv = 0.0039062, t_dec_ns = 5.6378, t_dec_cm_ns = 5.4843, t_fire_ns = 3.7525, q_pos = 1, q_neg = 0, q_cm_ok = 1, kick_mv = -0.022365, i_en_ua = 38.21, i_off_ua = 0.047134 |
| x_ff_lowv | vos_mv = -0.042969, err_mv = 0.042969, t_dec_ns = 3.7901, t_dec_cm_ns = 3.7023, t_fire_ns = 2.3384, q_pos = 1, q_neg = 0, q_cm_ok = 1, kick_mv = -0.10851, i_en_ua = 47.074, i_off_ua = 0.038215 |
| x_ss_rclo | vos_mv = 0.027344, err_mv = 0.027344, t_dec_ns = 5.0155, t_dec_cm_ns = 4.6598, t_fire_ns = 3.0227, q_pos = 1, q_neg = 0, q_cm_ok = 1, kick_mv = 0.059292, i_en_ua = 46.337, i_off_ua = 0.025449 |
| x_ff_rchi | vos_mv = 0.089844, err_mv = 0.089844, t_dec_ns = 4.4203, t_dec_cm_ns = 4.3675, t_fire_ns = 3.2937, q_pos = 1, q_neg = 0, q_cm_ok = 1, kick_mv = -0.048381, i_en_ua = 44.198, i_off_ua = 0.062206 |

### rztrim

| Corner | Figures |
|---|---|
| x_ss_hot | rz0_ohm = 696.56, rz15_ohm = 1516.3, step_min_ohm = 54.006, step_max_ohm = 54.771, step_ratio = 1.0142, gate_excursion_v = 0 |
| x_ff_lowv | rz0_ohm = 472.36, rz15_ohm = 1154, step_min_ohm = 45.189, step_max_ohm = 45.488, step_ratio = 1.0066, gate_excursion_v = 0 |
| x_ss_rclo | rz0_ohm = 542.16, rz15_ohm = 1103.6, step_min_ohm = 36.92, step_max_ohm = 37.526, step_ratio = 1.0164, gate_excursion_v = 0 |
| x_ff_rchi | rz0_ohm = 384.39, rz15_ohm = 1522, step_min_ohm = 75.663, step_max_ohm = 75.881, step_ratio = 1.0029, gate_excursion_v = 0 |

### strobe

| Corner | Figures |
|---|---|
| x_ss_hot | iavg_strobe = -9.4244e-06, iavg_idle = -1.3868e-10, ir_ref = -1.7654e-05, ic_ref = -1.1035e-05, t_stb_ns = 52.323, t_stb_fall_ns = 1.1979, i_strobe_ua = 9.4244, stb_idle_v = 3.2211e-07, i_strobe_idle_na = 0.13868, stb_early_v = 1.7646e-05, rc_ns = 62.507, stb_per_rc = 0.83708 |
| x_ff_lowv | iavg_strobe = -1.0476e-05, iavg_idle = -2.3163e-10, ir_ref = -2.3201e-05, ic_ref = -8.6583e-06, t_stb_ns = 32.013, t_stb_fall_ns = 0.96787, i_strobe_ua = 10.476, stb_idle_v = 2.8917e-07, i_strobe_idle_na = 0.23163, stb_early_v = 2.3295e-05, rc_ns = 37.319, stb_per_rc = 0.8578 |
| x_ss_rclo | iavg_strobe = -9.9975e-06, iavg_idle = -8.1718e-11, ir_ref = -2.5041e-05, ic_ref = -8.6583e-06, t_stb_ns = 30.483, t_stb_fall_ns = 1.275, i_strobe_ua = 9.9975, stb_idle_v = 2.309e-07, i_strobe_idle_na = 0.081718, stb_early_v = 1.2e-05, rc_ns = 34.576, stb_per_rc = 0.88162 |
| x_ff_rchi | iavg_strobe = -1.0997e-05, iavg_idle = -2.4261e-10, ir_ref = -1.7381e-05, ic_ref = -1.1035e-05, t_stb_ns = 51.57, t_stb_fall_ns = 0.81873, i_strobe_ua = 10.997, stb_idle_v = 2.9372e-07, i_strobe_idle_na = 0.24261, stb_early_v = 1.6975e-05, rc_ns = 63.489, stb_per_rc = 0.81226 |

### Rows at these corners, as the sign-off tool judged them

- row settle_error, met on the schematic: 0.0142 % (at most 0.1) at x_ss_rclo; 4 values from 0.001 to 0.0142
- row phase_margin, met on the schematic: 77.5792 deg (at least 62, at most 78) at x_ss_hot; 4 values from 74.341 to 77.579
- row dc_gain, not measured: 1 of 4 runs gave no value: at x_ss_rclo, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/signoff/spec/ota/x_ss_rclo/run.log
- row wake_time, met on the schematic: 11.2533 us (at most 20) at x_ff_rchi; 4 values from 11.24 to 11.253
- row active_current, met on the schematic: 412.143 uA (at most 600) at x_ff_lowv; 4 values from 272.8 to 412.14
- row pd_current, met on the schematic: 0.0406965 uA (at most 2) at x_ff_rchi; 4 values from 0.00026692 to 0.040696
- row model_agreement, met on the schematic: 3.21295 % (at most 10) at x_ff_rchi; 4 values from 0.51888 to 3.213
- row settle_100ns, met on the schematic: 38.29 ns (at most 100) at x_ff_rchi; 4 values from 24.87 to 38.29
- row cal_vs_best, missed on the schematic: 32.2623 % (at most 15) at x_ff_lowv; 4 values from 0.87064 to 32.262, 3 outside
- row function_tt, met on the schematic: 0.0827334 % (at most 0.5) at x_ff_lowv; 4 values from 0.02972 to 0.082733
- row function, met on the schematic: 0.0827334 % (at most 0.5) at x_ff_lowv; 4 values from 0.02972 to 0.082733
- row stability, not measured: 1 of 4 runs gave no value: at x_ss_rclo, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/signoff/spec/ota/x_ss_rclo/run.log
- row startup, met on the schematic: 2.84969 us (at most 5) at x_ff_rchi; 4 values from 1.7483 to 2.8497
- row model_settle, met on the schematic: 37.5711 ns (at most 40) at x_ff_rchi; 4 values from 25.005 to 37.571
- row model_landing, missed on the schematic: 2 codes (at most 1) at x_ff_rchi; 4 values from 0 to 2, 1 outside
- row settle_fast, met on the schematic: 38.29 ns (at most 40) at x_ff_rchi; 4 values from 24.87 to 38.29
- row dc_gain, met on the schematic: 75.2777 dB (at least 66) at x_ss_rclo
- row stability, met on the schematic: 47.5907 deg (at least 45) at x_ss_rclo

### The wake's code against each corner's window

The window: make sweep's fastest code at the corner and the codes above it that stay within 15 % of its t_settle and inside 62-78 deg (doc/sweep_crossings.md); passed to make crossings as XWINDOWS.

- x_ss_hot: window 5-10; wake code 10, in the window, t_settle 35.76 ns; model code 10 (landing 0 codes off its own wake's)
- x_ff_lowv: window 10-15; wake code 15, in the window, t_settle 24.87 ns; model code 14 (landing 1 codes off its own wake's)
- x_ss_rclo: window 15-15; wake code 15, in the window, t_settle 27.15 ns; model code 15 (landing 0 codes off its own wake's)
- x_ff_rchi: window 2-6; wake code 4, in the window, t_settle 38.29 ns; model code 2 (landing 2 codes off its own wake's)

Outside the window or without a code: 0 of 4
