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

Run: make crossings, 14dc57e, 2026-12-25; gs_ota and gs_rztrim extracted, the rest schematic


### wake

| Corner | Figures |
|---|---|
| x_ss_hot | o23 = 1.1001, ofin = 1.1001, o25 = 0.35038, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, tlo = 9.4587e-06, b3 = 0, b2 = 0, b1 = 1.7, b0 = 0, rdy = 1.7, iavg = -0.00029631, vdd_v = 1.7, err_pct = 0.0052, t_settle_ns = 33.244, t_wake_us = 8.4482, gain_err_pct = 0.032533, i_active_ua = 296.31, code = 2, ready_v = 1.7, out_final_v = 1.1001, offset_mv = 0.2612, offset_abs_mv = 0.2612, thi = none |
| x_ff_lowv | o23 = 1.0944, ofin = 1.0944, o25 = 0.34508, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, tlo = 9.4492e-06, b3 = 0, b2 = 1.7, b1 = 1.7, b0 = 0, rdy = 1.7, iavg = -0.00041187, vdd_v = 1.7, err_pct = 0.001, t_settle_ns = 23.665, t_wake_us = 8.4387, gain_err_pct = 0.08468, i_active_ua = 411.87, code = 6, ready_v = 1.7, out_final_v = 1.0944, offset_mv = -5.2364, offset_abs_mv = 5.2364, thi = none |
| x_ss_rclo | o23 = 1.1019, ofin = 1.1019, o25 = 0.35171, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, tlo = 9.4436e-06, b3 = 1.7, b2 = 1.7, b1 = 0, b0 = 1.7, rdy = 1.7, iavg = -0.00032934, vdd_v = 1.7, err_pct = 0.0102, t_settle_ns = 18.062, t_wake_us = 8.4331, gain_err_pct = 0.027987, i_active_ua = 329.34, code = 13, ready_v = 1.7, out_final_v = 1.1019, offset_mv = 1.8147, offset_abs_mv = 1.8147, thi = none |
| x_ff_rchi | o23 = 1.0973, ofin = 1.0973, o25 = 0.34783, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, tlo = 9.4627e-06, b3 = 0, b2 = 0, b1 = 0, b0 = 0, rdy = 1.9, iavg = -0.00027251, vdd_v = 1.9, err_pct = 0.0058, t_settle_ns = 37.181, t_wake_us = 8.4522, gain_err_pct = 0.069667, i_active_ua = 272.51, code = 0, ready_v = 1.9, out_final_v = 1.0973, offset_mv = -2.4287, offset_abs_mv = 2.4287, thi = none |

### loop

| Corner | Figures |
|---|---|
| x_ss_hot | pm_deg = 76.925, code = 3, fc_mhz = 18.874, ready_v = 1.7 |
| x_ff_lowv | pm_deg = 75.243, code = 6, fc_mhz = 25.852, ready_v = 1.7 |
| x_ss_rclo | pm_deg = 77.165, code = 15, fc_mhz = 33.468, ready_v = 1.7 |
| x_ff_rchi | pm_deg = 75.266, code = 0, fc_mhz = 16.255, ready_v = 1.9 |

### ota

| Corner | Figures |
|---|---|
| x_ss_hot | vd0 = -0.00021977, gain_db = 72.706, pm_min_deg = 55.056, ugf_mhz = 18.655, i_ota_ua = 274.84, pm_phi2_c0 = 74.923, pm_phi2_c1 = 75.217, pm_phi2_c2 = 75.572, pm_phi2_c3 = 75.86, pm_phi2_c4 = 76.312, pm_phi2_c5 = 76.592, pm_phi2_c6 = 76.948, pm_phi2_c7 = 77.222, pm_phi2_c8 = 77.858, pm_phi2_c9 = 78.127, pm_phi2_c10 = 78.484, pm_phi2_c11 = 78.749, pm_phi2_c12 = 79.212, pm_phi2_c13 = 79.374, pm_phi2_c14 = 79.83, pm_phi2_c15 = 80.09, pm_phi1_c0 = 55.056, pm_phi1_c1 = 55.687, pm_phi1_c2 = 56.438, pm_phi1_c3 = 57.068, pm_phi1_c4 = 57.956, pm_phi1_c5 = 58.584, pm_phi1_c6 = 59.243, pm_phi1_c7 = 59.87, pm_phi1_c8 = 60.949, and 7 more (in the run's own log) |
| x_ff_lowv | vd0 = -0.00039557, gain_db = 66.989, pm_min_deg = 49.826, ugf_mhz = 25.451, i_ota_ua = 382.87, pm_phi2_c0 = 72.527, pm_phi2_c1 = 72.761, pm_phi2_c2 = 73.071, pm_phi2_c3 = 73.301, pm_phi2_c4 = 73.706, pm_phi2_c5 = 73.931, pm_phi2_c6 = 74.242, pm_phi2_c7 = 74.464, pm_phi2_c8 = 75.035, pm_phi2_c9 = 75.254, pm_phi2_c10 = 75.563, pm_phi2_c11 = 75.779, pm_phi2_c12 = 76.327, pm_phi2_c13 = 76.402, pm_phi2_c14 = 76.708, pm_phi2_c15 = 76.922, pm_phi1_c0 = 49.826, pm_phi1_c1 = 50.325, pm_phi1_c2 = 50.974, pm_phi1_c3 = 51.475, pm_phi1_c4 = 52.25, pm_phi1_c5 = 52.747, pm_phi1_c6 = 53.302, pm_phi1_c7 = 53.802, pm_phi1_c8 = 54.737, and 7 more (in the run's own log) |
| x_ss_rclo | vd0 = -0.00019881, gain_db = 75.278, pm_min_deg = 49.202, ugf_mhz = 32.232, i_ota_ua = 304.77, pm_phi2_c0 = 71.762, pm_phi2_c1 = 71.966, pm_phi2_c2 = 72.262, pm_phi2_c3 = 72.466, pm_phi2_c4 = 72.859, pm_phi2_c5 = 73.064, pm_phi2_c6 = 73.355, pm_phi2_c7 = 73.561, pm_phi2_c8 = 74.105, pm_phi2_c9 = 74.312, pm_phi2_c10 = 74.596, pm_phi2_c11 = 74.806, pm_phi2_c12 = 75.177, pm_phi2_c13 = 75.389, pm_phi2_c14 = 75.666, pm_phi2_c15 = 75.882, pm_phi1_c0 = 49.202, pm_phi1_c1 = 49.646, pm_phi1_c2 = 50.147, pm_phi1_c3 = 50.592, pm_phi1_c4 = 51.159, pm_phi1_c5 = 51.591, pm_phi1_c6 = 51.984, pm_phi1_c7 = 52.412, pm_phi1_c8 = 53.033, and 7 more (in the run's own log) |
| x_ff_rchi | vd0 = -0.0001802, gain_db = 69.943, pm_min_deg = 55.276, ugf_mhz = 16.208, i_ota_ua = 252.06, pm_phi2_c0 = 74.385, pm_phi2_c1 = 74.735, pm_phi2_c2 = 75.115, pm_phi2_c3 = 75.457, pm_phi2_c4 = 75.926, pm_phi2_c5 = 76.257, pm_phi2_c6 = 76.643, pm_phi2_c7 = 76.966, pm_phi2_c8 = 77.637, pm_phi2_c9 = 77.95, pm_phi2_c10 = 78.341, pm_phi2_c11 = 78.646, pm_phi2_c12 = 79.146, pm_phi2_c13 = 79.444, pm_phi2_c14 = 79.838, pm_phi2_c15 = 80.13, pm_phi1_c0 = 55.276, pm_phi1_c1 = 56.019, pm_phi1_c2 = 56.946, pm_phi1_c3 = 57.689, pm_phi1_c4 = 58.801, pm_phi1_c5 = 59.545, pm_phi1_c6 = 60.382, pm_phi1_c7 = 61.127, pm_phi1_c8 = 62.498, and 7 more (in the run's own log) |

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
| x_ss_hot | ioa_fin = 0.00027484, iob_fin = 0.00027484, iba_fin = 1.939e-05, iba_pd = 3.431e-11, t_start_us = 3.3049, t_start_pd_us = 3.3049, t_start_ramp_us = 1.117, t_ramp_half_us = 7.7509, i_ota_ua = 274.84, i_bias_ua = 19.39, iref_ua = 9.6951, i_bias_pd_na = 0.03431 |
| x_ff_lowv | ioa_fin = 0.00038287, iob_fin = 0.00038287, iba_fin = 2.7069e-05, iba_pd = 5.2694e-11, t_start_us = 1.7648, t_start_pd_us = 1.7648, t_start_ramp_us = 0.589, t_ramp_half_us = 7.5048, i_ota_ua = 382.87, i_bias_ua = 27.069, iref_ua = 13.535, i_bias_pd_na = 0.052694 |
| x_ss_rclo | ioa_fin = 0.00030477, iob_fin = 0.00030477, iba_fin = 2.2589e-05, iba_pd = 1.1143e-11, t_start_us = 1.9066, t_start_pd_us = 1.9066, t_start_ramp_us = 0.567, t_ramp_half_us = 8.8226, i_ota_ua = 304.77, i_bias_ua = 22.589, iref_ua = 11.295, i_bias_pd_na = 0.011143 |
| x_ff_rchi | ioa_fin = 0.00025206, iob_fin = 0.00025206, iba_fin = 1.7661e-05, iba_pd = 5.586e-11, t_start_us = 2.9635, t_start_pd_us = 2.9635, t_start_ramp_us = 1.297, t_ramp_half_us = 6.6855, i_ota_ua = 252.06, i_bias_ua = 17.661, iref_ua = 8.8307, i_bias_pd_na = 0.055861 |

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
| x_ss_hot | rz0_ohm = 803.33, rz15_ohm = 2134.4, step_min_ohm = 87.533, step_max_ohm = 88.988, step_ratio = 1.0166, gate_excursion_v = 0 |
| x_ff_lowv | rz0_ohm = 536.78, rz15_ohm = 1633, step_min_ohm = 72.62, step_max_ohm = 73.174, step_ratio = 1.0076, gate_excursion_v = 0 |
| x_ss_rclo | rz0_ohm = 635.53, rz15_ohm = 1575.3, step_min_ohm = 61.647, step_max_ohm = 62.85, step_ratio = 1.0195, gate_excursion_v = 0 |
| x_ff_rchi | rz0_ohm = 414.72, rz15_ohm = 2142.6, step_min_ohm = 114.89, step_max_ohm = 115.25, step_ratio = 1.0031, gate_excursion_v = 0 |

### strobe

| Corner | Figures |
|---|---|
| x_ss_hot | iavg_strobe = -9.4243e-06, iavg_idle = -1.7843e-10, ir_ref = -1.7654e-05, ic_ref = -1.1035e-05, t_stb_ns = 52.35, t_stb_fall_ns = 1.25, i_strobe_ua = 9.4243, stb_idle_v = 2.9528e-07, i_strobe_idle_na = 0.17843, stb_early_v = 1.7303e-05, rc_ns = 62.507, stb_per_rc = 0.8375 |
| x_ff_lowv | iavg_strobe = -1.0476e-05, iavg_idle = -2.7937e-10, ir_ref = -2.3201e-05, ic_ref = -8.6583e-06, t_stb_ns = 32, t_stb_fall_ns = 1, i_strobe_ua = 10.476, stb_idle_v = 2.7905e-07, i_strobe_idle_na = 0.27937, stb_early_v = 2.1788e-05, rc_ns = 37.319, stb_per_rc = 0.85746 |
| x_ss_rclo | iavg_strobe = -9.9978e-06, iavg_idle = -1.0555e-10, ir_ref = -2.5041e-05, ic_ref = -8.6583e-06, t_stb_ns = 30.5, t_stb_fall_ns = 1.3, i_strobe_ua = 9.9978, stb_idle_v = 2.2337e-07, i_strobe_idle_na = 0.10555, stb_early_v = 1.1777e-05, rc_ns = 34.576, stb_per_rc = 0.88211 |
| x_ff_rchi | iavg_strobe = -1.0998e-05, iavg_idle = -2.9794e-10, ir_ref = -1.7381e-05, ic_ref = -1.1035e-05, t_stb_ns = 51.6, t_stb_fall_ns = 0.83372, i_strobe_ua = 10.998, stb_idle_v = 2.8311e-07, i_strobe_idle_na = 0.29794, stb_early_v = 1.6948e-05, rc_ns = 63.489, stb_per_rc = 0.81274 |

### Rows at these corners, as the sign-off tool judged them

- row settle_error, met on the schematic: 0.0102 % (at most 0.1) at x_ss_rclo; 4 values from 0.001 to 0.0102
- row phase_margin, met on the schematic: 77.1647 deg (at least 62, at most 78) at x_ss_rclo; 4 values from 75.243 to 77.165
- row dc_gain, met on the schematic: 66.9886 dB (at least 66) at x_ff_lowv; 4 values from 66.989 to 75.278
- row wake_time, met on the schematic: 8.45218 us (at most 20) at x_ff_rchi; 4 values from 8.4331 to 8.4522
- row active_current, met on the schematic: 411.868 uA (at most 600) at x_ff_lowv; 4 values from 272.51 to 411.87
- row pd_current, met on the schematic: 0.0405736 uA (at most 2) at x_ff_rchi; 4 values from 0.00021407 to 0.040574
- row settle_100ns, met on the schematic: 37.181 ns (at most 100) at x_ff_rchi; 4 values from 18.062 to 37.181
- row function_tt, met on the schematic: 0.08468 % (at most 0.5) at x_ff_lowv; 4 values from 0.027987 to 0.08468
- row function, met on the schematic: 0.08468 % (at most 0.5) at x_ff_lowv; 4 values from 0.027987 to 0.08468
- row stability, met on the schematic: 49.2019 deg (at least 45) at x_ss_rclo; 4 values from 49.202 to 55.276
- row startup, met on the schematic: 3.30487 us (at most 5) at x_ss_hot; 4 values from 1.7648 to 3.3049
- row settle_fast, met on the schematic: 37.181 ns (at most 40) at x_ff_rchi; 4 values from 18.062 to 37.181
