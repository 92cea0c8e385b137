# Each block's bench at the crossings

Written by `make crossings` (tools/simlog.py): each block's shortest bench
(ota, bias, tgate, comp, rztrim, strobe, pd) and the wake and loop benches,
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

Run: make crossings, 1cdc37f, 2026-12-25; gs_ota and gs_rztrim extracted, the rest schematic


### wake

| Corner | Figures |
|---|---|
| x_ss_hot | o23 = 1.1001, ofin = 1.1001, o25 = 0.35039, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, tlo = 9.4578e-06, b3 = 0, b2 = 1.7, b1 = 1.7, b0 = 0, rdy = 1.7, iavg = -0.00029631, vdd_v = 1.7, err_pct = 0.0048, t_settle_ns = 32.27, t_wake_us = 8.4473, gain_err_pct = 0.03344, i_active_ua = 296.31, code = 6, ready_v = 1.7, out_final_v = 1.1001, offset_mv = 0.2604, offset_abs_mv = 0.2604, thi = none |
| x_ff_lowv | o23 = 1.0945, ofin = 1.0945, o25 = 0.34514, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, tlo = 9.4479e-06, b3 = 1.7, b2 = 0, b1 = 1.7, b0 = 0, rdy = 1.7, iavg = -0.00041187, vdd_v = 1.7, err_pct = 0.0004, t_settle_ns = 22.418, t_wake_us = 8.4374, gain_err_pct = 0.08564, i_active_ua = 411.87, code = 10, ready_v = 1.7, out_final_v = 1.0945, offset_mv = -5.1837, offset_abs_mv = 5.1837, thi = none |
| x_ss_rclo | o23 = 1.102, ofin = 1.1019, o25 = 0.35175, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, thi = 9.4524e-06, tlo = 9.4407e-06, b3 = 1.7, b2 = 1.7, b1 = 1.7, b0 = 1.7, rdy = 1.7, iavg = -0.00032934, vdd_v = 1.7, err_pct = 0.0094, t_settle_ns = 26.944, t_wake_us = 8.4419, gain_err_pct = 0.028213, i_active_ua = 329.34, code = 15, ready_v = 1.7, out_final_v = 1.1019, offset_mv = 1.855, offset_abs_mv = 1.855 |
| x_ff_rchi | o23 = 1.0973, ofin = 1.0973, o25 = 0.34784, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, thi = 9.4732e-06, tlo = 9.4601e-06, b3 = 0, b2 = 0, b1 = 0, b0 = 0, rdy = 1.9, iavg = -0.0002725, vdd_v = 1.9, err_pct = 0.0046, t_settle_ns = 47.719, t_wake_us = 8.4627, gain_err_pct = 0.068733, i_active_ua = 272.5, code = 0, ready_v = 1.9, out_final_v = 1.0973, offset_mv = -2.4188, offset_abs_mv = 2.4188 |

### loop

| Corner | Figures |
|---|---|
| x_ss_hot | pm_deg = 76.499, code = 7, fc_mhz = 18.809, ready_v = 1.7 |
| x_ff_lowv | pm_deg = 74.905, code = 11, fc_mhz = 25.781, ready_v = 1.7 |
| x_ss_rclo | pm_deg = 74.39, code = 15, fc_mhz = 32.841, ready_v = 1.7 |
| x_ff_rchi | pm_deg = 74.544, code = 0, fc_mhz = 16.177, ready_v = 1.9 |

### ota

| Corner | Figures |
|---|---|
| x_ss_hot | vd0 = -0.00021977, gain_db = 72.703, pm_min_deg = 53.717, ugf_mhz = 18.448, i_ota_ua = 274.84, pm_phi2_c0 = 73.973, pm_phi2_c1 = 74.145, pm_phi2_c2 = 74.413, pm_phi2_c3 = 74.59, pm_phi2_c4 = 74.904, pm_phi2_c5 = 75.076, pm_phi2_c6 = 75.257, pm_phi2_c7 = 75.418, pm_phi2_c8 = 76.007, pm_phi2_c9 = 76.172, pm_phi2_c10 = 76.404, pm_phi2_c11 = 76.567, pm_phi2_c12 = 76.892, pm_phi2_c13 = 77.05, pm_phi2_c14 = 77.282, pm_phi2_c15 = 77.438, pm_phi1_c0 = 53.717, pm_phi1_c1 = 54.08, pm_phi1_c2 = 54.539, pm_phi1_c3 = 54.904, pm_phi1_c4 = 55.576, pm_phi1_c5 = 55.945, pm_phi1_c6 = 56.44, pm_phi1_c7 = 56.815, pm_phi1_c8 = 57.857, and 7 more (in the run's own log) |
| x_ff_lowv | vd0 = -0.00039557, gain_db = 66.989, pm_min_deg = 48.75, ugf_mhz = 25.188, i_ota_ua = 382.87, pm_phi2_c0 = 71.976, pm_phi2_c1 = 71.894, pm_phi2_c2 = 72.309, pm_phi2_c3 = 72.233, pm_phi2_c4 = 72.525, pm_phi2_c5 = 72.657, pm_phi2_c6 = 72.862, pm_phi2_c7 = 72.992, pm_phi2_c8 = 73.48, pm_phi2_c9 = 73.607, pm_phi2_c10 = 73.812, pm_phi2_c11 = 73.938, pm_phi2_c12 = 74.235, pm_phi2_c13 = 74.359, pm_phi2_c14 = 74.74, pm_phi2_c15 = 74.851, pm_phi1_c0 = 48.75, pm_phi1_c1 = 49.008, pm_phi1_c2 = 49.458, pm_phi1_c3 = 49.721, pm_phi1_c4 = 50.332, pm_phi1_c5 = 50.617, pm_phi1_c6 = 51.016, pm_phi1_c7 = 51.309, pm_phi1_c8 = 52.277, and 7 more (in the run's own log) |
| x_ss_rclo | vd0 = -0.00019881, gain_db = 75.278, pm_min_deg = 47.591, ugf_mhz = 31.783, i_ota_ua = 304.77, pm_phi2_c0 = 70.655, pm_phi2_c1 = 70.757, pm_phi2_c2 = 70.945, pm_phi2_c3 = 71.046, pm_phi2_c4 = 71.324, pm_phi2_c5 = 71.426, pm_phi2_c6 = 71.611, pm_phi2_c7 = 71.714, pm_phi2_c8 = 72.164, pm_phi2_c9 = 72.267, pm_phi2_c10 = 72.45, pm_phi2_c11 = 72.554, pm_phi2_c12 = 72.823, pm_phi2_c13 = 72.928, pm_phi2_c14 = 73.108, pm_phi2_c15 = 73.214, pm_phi1_c0 = 47.591, pm_phi1_c1 = 47.824, pm_phi1_c2 = 48.151, pm_phi1_c3 = 48.389, pm_phi1_c4 = 48.837, pm_phi1_c5 = 49.08, pm_phi1_c6 = 49.373, pm_phi1_c7 = 49.621, pm_phi1_c8 = 50.351, and 7 more (in the run's own log) |
| x_ff_rchi | vd0 = -0.0001802, gain_db = 69.943, pm_min_deg = 54.301, ugf_mhz = 16.067, i_ota_ua = 252.06, pm_phi2_c0 = 73.703, pm_phi2_c1 = 73.938, pm_phi2_c2 = 74.195, pm_phi2_c3 = 74.424, pm_phi2_c4 = 74.766, pm_phi2_c5 = 74.989, pm_phi2_c6 = 75.249, pm_phi2_c7 = 75.466, pm_phi2_c8 = 76.06, pm_phi2_c9 = 76.27, pm_phi2_c10 = 76.535, pm_phi2_c11 = 76.741, pm_phi2_c12 = 77.106, pm_phi2_c13 = 77.306, pm_phi2_c14 = 77.574, pm_phi2_c15 = 77.77, pm_phi1_c0 = 54.301, pm_phi1_c1 = 54.76, pm_phi1_c2 = 55.405, pm_phi1_c3 = 55.861, pm_phi1_c4 = 56.731, pm_phi1_c5 = 57.193, pm_phi1_c6 = 57.788, pm_phi1_c7 = 58.256, pm_phi1_c8 = 59.641, and 7 more (in the run's own log) |

### pd

| Corner | Figures |
|---|---|
| x_ss_hot | ipd = -1.5019e-09, i_pd_ua = 0.0015019 |
| x_ff_lowv | ipd = -2.9239e-08, i_pd_ua = 0.029239 |
| x_ss_rclo | ipd = -2.1407e-10, i_pd_ua = 0.00021407 |
| x_ff_rchi | ipd = -4.0574e-08, i_pd_ua = 0.040574 |

### bias

| Corner | Figures |
|---|---|
| x_ss_hot | ioa_fin = 0.00027484, iob_fin = 0.00027484, iba_fin = 1.939e-05, iba_pd = 3.431e-11, t_start_us = 3.3089, t_start_pd_us = 3.3089, t_start_ramp_us = 1.117, t_ramp_half_us = 7.7509, i_ota_ua = 274.84, i_bias_ua = 19.39, iref_ua = 9.6951, i_bias_pd_na = 0.03431 |
| x_ff_lowv | ioa_fin = 0.00038287, iob_fin = 0.00038287, iba_fin = 2.7069e-05, iba_pd = 5.2694e-11, t_start_us = 1.7608, t_start_pd_us = 1.7608, t_start_ramp_us = 0.589, t_ramp_half_us = 7.5048, i_ota_ua = 382.87, i_bias_ua = 27.069, iref_ua = 13.535, i_bias_pd_na = 0.052694 |
| x_ss_rclo | ioa_fin = 0.00030477, iob_fin = 0.00030477, iba_fin = 2.2589e-05, iba_pd = 1.1143e-11, t_start_us = 1.8938, t_start_pd_us = 1.8938, t_start_ramp_us = 0.567, t_ramp_half_us = 8.8238, i_ota_ua = 304.77, i_bias_ua = 22.589, iref_ua = 11.295, i_bias_pd_na = 0.011143 |
| x_ff_rchi | ioa_fin = 0.00025206, iob_fin = 0.00025206, iba_fin = 1.7661e-05, iba_pd = 5.5861e-11, t_start_us = 2.9595, t_start_pd_us = 2.9595, t_start_ramp_us = 1.297, t_ramp_half_us = 6.6855, i_ota_ua = 252.06, i_bias_ua = 17.661, iref_ua = 8.8307, i_bias_pd_na = 0.055861 |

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
| x_ss_hot | vos_mv = -0.0039062, err_mv = 0.0039062, t_dec_ns = 5.55, t_dec_cm_ns = 6.45, t_fire_ns = 3.25, q_pos = 1, q_neg = 0, q_cm_ok = 1, kick_mv = 263.11, i_static_ua = 0.0011829 |
| x_ff_lowv | vos_mv = -0.0039062, err_mv = 0.0039062, t_dec_ns = 3.65, t_dec_cm_ns = 4.35, t_fire_ns = 1.95, q_pos = 1, q_neg = 0, q_cm_ok = 1, kick_mv = 317.05, i_static_ua = 0.0075666 |
| x_ss_rclo | vos_mv = -0.0039062, err_mv = 0.0039062, t_dec_ns = 4.1, t_dec_cm_ns = 5.35, t_fire_ns = 2.2, q_pos = 1, q_neg = 0, q_cm_ok = 1, kick_mv = 275.04, i_static_ua = 0.00028959 |
| x_ff_rchi | vos_mv = 0.0039062, err_mv = 0.0039062, t_dec_ns = 3.55, t_dec_cm_ns = 4.2, t_fire_ns = 2.1, q_pos = 1, q_neg = 0, q_cm_ok = 1, kick_mv = 278.48, i_static_ua = 0.0098446 |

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
| x_ss_hot | iavg_strobe = -9.4243e-06, iavg_idle = -1.7843e-10, ir_ref = -1.7654e-05, ic_ref = -1.1035e-05, t_stb_ns = 52.35, t_stb_fall_ns = 1.25, i_strobe_ua = 9.4243, stb_idle_v = 2.9528e-07, i_strobe_idle_na = 0.17843, stb_early_v = 1.7303e-05, rc_ns = 62.507, stb_per_rc = 0.8375 |
| x_ff_lowv | iavg_strobe = -1.0476e-05, iavg_idle = -2.7937e-10, ir_ref = -2.3201e-05, ic_ref = -8.6583e-06, t_stb_ns = 32, t_stb_fall_ns = 1, i_strobe_ua = 10.476, stb_idle_v = 2.7905e-07, i_strobe_idle_na = 0.27937, stb_early_v = 2.1788e-05, rc_ns = 37.319, stb_per_rc = 0.85746 |
| x_ss_rclo | iavg_strobe = -9.9978e-06, iavg_idle = -1.0555e-10, ir_ref = -2.5041e-05, ic_ref = -8.6583e-06, t_stb_ns = 30.5, t_stb_fall_ns = 1.3, i_strobe_ua = 9.9978, stb_idle_v = 2.2337e-07, i_strobe_idle_na = 0.10555, stb_early_v = 1.1777e-05, rc_ns = 34.576, stb_per_rc = 0.88211 |
| x_ff_rchi | iavg_strobe = -1.0998e-05, iavg_idle = -2.9794e-10, ir_ref = -1.7381e-05, ic_ref = -1.1035e-05, t_stb_ns = 51.6, t_stb_fall_ns = 0.83372, i_strobe_ua = 10.998, stb_idle_v = 2.8311e-07, i_strobe_idle_na = 0.29794, stb_early_v = 1.6948e-05, rc_ns = 63.489, stb_per_rc = 0.81274 |

### Rows at these corners, as the sign-off tool judged them

- row settle_error, met on the schematic: 0.0094 % (at most 0.1) at x_ss_rclo; 4 values from 0.0004 to 0.0094
- row phase_margin, met on the schematic: 76.4987 deg (at least 62, at most 78) at x_ss_hot; 4 values from 74.39 to 76.499
- row dc_gain, met on the schematic: 66.9886 dB (at least 66) at x_ff_lowv; 4 values from 66.989 to 75.278
- row wake_time, met on the schematic: 8.46272 us (at most 20) at x_ff_rchi; 4 values from 8.4374 to 8.4627
- row active_current, met on the schematic: 411.866 uA (at most 600) at x_ff_lowv; 4 values from 272.5 to 411.87
- row pd_current, met on the schematic: 0.0405736 uA (at most 2) at x_ff_rchi; 4 values from 0.00021407 to 0.040574
- row settle_100ns, met on the schematic: 47.719 ns (at most 100) at x_ff_rchi; 4 values from 22.418 to 47.719
- row function_tt, met on the schematic: 0.08564 % (at most 0.5) at x_ff_lowv; 4 values from 0.028213 to 0.08564
- row function, met on the schematic: 0.08564 % (at most 0.5) at x_ff_lowv; 4 values from 0.028213 to 0.08564
- row stability, met on the schematic: 47.5907 deg (at least 45) at x_ss_rclo; 4 values from 47.591 to 54.301
- row startup, met on the schematic: 3.30887 us (at most 5) at x_ss_hot; 4 values from 1.7608 to 3.3089
- row settle_fast, missed on the schematic: 47.719 ns (at most 40) at x_ff_rchi; 4 values from 22.418 to 47.719, 1 outside
