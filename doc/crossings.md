# Each block's bench at the crossings

Written by `make crossings` (tools/simlog.py): each block's shortest bench
(ota, bias, tgate, comp, rztrim, strobe, pd) and the wake and loop benches,
once each, at the crossings of the specification's ranges, from
crossings/crossings.toml (the stage's configuration with four corners added):
  x_ss_hot   ss, 1.7 V, 85 C, res and cap high (slow and hot)
  x_ff_lowv  ff, 1.7 V, 85 C, res and cap low (fast and hot at low supply)
  x_ss_rclo  ss, 1.7 V, -40 C, res and cap low (passives against transistors)
  x_ff_rchi  ff, 1.9 V, 85 C, res and cap high (passives against transistors)
Schematic simulations with junction areas and estimated wire loads. Every
figure that each bench printed is listed; a run that failed is listed with its
reason. Rows: the sign-off rows of those benches, judged at these corners,
are in the log (build/crossings/crossings.log) and summarised below the
tables by `make crossings`.

Run: make crossings, 50afde3, 2026-12-25; schematic


### wake

| Corner | Figures |
|---|---|
| x_ss_hot | o23 = 1.0999, ofin = 1.0999, o25 = 0.35012, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, thi = 9.4867e-06, tlo = 9.4422e-06, b3 = 0, b2 = 0, b1 = 0, b0 = 0, rdy = 1.7, iavg = -0.00027439, vdd_v = 1.7, err_pct = 0.0012, t_settle_ns = 61.179, t_wake_us = 8.4762, gain_err_pct = 0.03556, i_active_ua = 274.39, code = 0, ready_v = 1.7, out_final_v = 1.0999, offset_mv = -0.0121, offset_abs_mv = 0.0121 |
| x_ff_lowv | o23 = 1.0936, ofin = 1.0936, o25 = 0.34429, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, thi = 9.4814e-06, tlo = 9.4368e-06, b3 = 0, b2 = 0, b1 = 0, b0 = 0, rdy = 1.7, iavg = -0.0003806, vdd_v = 1.7, err_pct = 0.0026, t_settle_ns = 55.932, t_wake_us = 8.4709, gain_err_pct = 0.09332, i_active_ua = 380.6, code = 0, ready_v = 1.7, out_final_v = 1.0936, offset_mv = -6.0559, offset_abs_mv = 6.0559 |
| x_ss_rclo | o23 = 1.1017, ofin = 1.1017, o25 = 0.35158, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, thi = 9.4673e-06, tlo = 9.4349e-06, b3 = 0, b2 = 0, b1 = 0, b0 = 0, rdy = 1.7, iavg = -0.00031235, vdd_v = 1.7, err_pct = 0.001, t_settle_ns = 41.821, t_wake_us = 8.4568, gain_err_pct = 0.018987, i_active_ua = 312.35, code = 0, ready_v = 1.7, out_final_v = 1.1017, offset_mv = 1.6476, offset_abs_mv = 1.6476 |
| x_ff_rchi | o23 = 1.0963, ofin = 1.0963, o25 = 0.34688, vi23 = 0.85, vi25 = 0.475, vr23 = 0.6, vr25 = 0.6, thi = 9.495e-06, tlo = 9.4433e-06, b3 = 0, b2 = 0, b1 = 0, b0 = 0, rdy = 1.9, iavg = -0.00024261, vdd_v = 1.9, err_pct = 0.0032, t_settle_ns = 69.536, t_wake_us = 8.4845, gain_err_pct = 0.071533, i_active_ua = 242.61, code = 0, ready_v = 1.9, out_final_v = 1.0963, offset_mv = -3.3938, offset_abs_mv = 3.3938 |

### loop

| Corner | Figures |
|---|---|
| x_ss_hot | pm_deg = 73.659, code = 0, fc_mhz = 24.583, ready_v = 1.7 |
| x_ff_lowv | pm_deg = 70.158, code = 0, fc_mhz = 34.128, ready_v = 1.7 |
| x_ss_rclo | pm_deg = 70.097, code = 0, fc_mhz = 43.765, ready_v = 1.7 |
| x_ff_rchi | pm_deg = 72.225, code = 0, fc_mhz = 21.157, ready_v = 1.9 |

### ota

| Corner | Figures |
|---|---|
| x_ss_hot | vd0 = -6.4762e-05, gain_db = 72.301, pm_min_deg = 56.03, ugf_mhz = 24.739, pm_phi2_c0 = 72.075, pm_phi2_c8 = 76.068, pm_phi2_c15 = 79.767, pm_phi1_c0 = 56.03, pm_phi1_c15 = 56.891, i_ota_ua = 253.44 |
| x_ff_lowv | vd0 = -5.2279e-05, gain_db = 66.082, pm_min_deg = 49.204, ugf_mhz = 34.151, pm_phi2_c0 = 68.629, pm_phi2_c8 = 71.898, pm_phi2_c15 = 74.77, pm_phi1_c0 = 49.204, pm_phi1_c15 = 52.063, i_ota_ua = 352.15 |
| x_ss_rclo | vd0 = -6.7746e-06, gain_db = 74.83, pm_min_deg = 45.56, ugf_mhz = 43.74, pm_phi2_c0 = 68.32, pm_phi2_c8 = 71.525, pm_phi2_c15 = 74.288, pm_phi1_c0 = 49.205, pm_phi1_c15 = 45.56, i_ota_ua = 288.4 |
| x_ff_rchi | vd0 = -7.4035e-05, gain_db = 69.433, pm_min_deg = 55.602, ugf_mhz = 21.285, pm_phi2_c0 = 70.956, pm_phi2_c8 = 75.074, pm_phi2_c15 = 78.887, pm_phi1_c0 = 55.602, pm_phi1_c15 = 60.845, i_ota_ua = 222.81 |

### pd

| Corner | Figures |
|---|---|
| x_ss_hot | ipd = -1.5017e-09, i_pd_ua = 0.0015017 |
| x_ff_lowv | ipd = -2.9215e-08, i_pd_ua = 0.029215 |
| x_ss_rclo | ipd = -1.9547e-10, i_pd_ua = 0.00019547 |
| x_ff_rchi | ipd = -4.0541e-08, i_pd_ua = 0.040541 |

### bias

| Corner | Figures |
|---|---|
| x_ss_hot | ioa_fin = 0.00025344, iob_fin = 0.00025344, iba_fin = 1.939e-05, iba_pd = 3.4308e-11, t_start_us = 0.34086, t_start_pd_us = 0.34086, t_start_ramp_us = 0, t_ramp_half_us = 7.7109, i_ota_ua = 253.44, i_bias_ua = 19.39, iref_ua = 9.6951, i_bias_pd_na = 0.034308 |
| x_ff_lowv | ioa_fin = 0.00035215, iob_fin = 0.00035215, iba_fin = 2.7069e-05, iba_pd = 5.2694e-11, t_start_us = 0.29185, t_start_pd_us = 0.29185, t_start_ramp_us = 0, t_ramp_half_us = 7.3899, i_ota_ua = 352.15, i_bias_ua = 27.069, iref_ua = 13.535, i_bias_pd_na = 0.052694 |
| x_ss_rclo | ioa_fin = 0.0002884, iob_fin = 0.0002884, iba_fin = 2.2589e-05, iba_pd = 1.1143e-11, t_start_us = 0.37233, t_start_pd_us = 0.37233, t_start_ramp_us = 0, t_ramp_half_us = 8.9268, i_ota_ua = 288.4, i_bias_ua = 22.589, iref_ua = 11.295, i_bias_pd_na = 0.011143 |
| x_ff_rchi | ioa_fin = 0.00022281, iob_fin = 0.00022281, iba_fin = 1.7661e-05, iba_pd = 5.5861e-11, t_start_us = 0.27939, t_start_pd_us = 0.27939, t_start_ramp_us = 0, t_ramp_half_us = 6.6834, i_ota_ua = 222.81, i_bias_ua = 17.661, iref_ua = 8.8307, i_bias_pd_na = 0.055861 |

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
| x_ss_hot | rz0_ohm = 2325.3, rz15_ohm = 5404.9, step_min_ohm = 204.54, step_max_ohm = 208.83, step_ratio = 1.021, gate_excursion_v = 0 |
| x_ff_lowv | rz0_ohm = 1658.9, rz15_ohm = 4137.7, step_min_ohm = 164.97, step_max_ohm = 166.48, step_ratio = 1.0091, gate_excursion_v = 0 |
| x_ss_rclo | rz0_ohm = 1743.2, rz15_ohm = 3956.2, step_min_ohm = 146.88, step_max_ohm = 150.5, step_ratio = 1.0246, gate_excursion_v = 0 |
| x_ff_rchi | rz0_ohm = 1819.2, rz15_ohm = 5445.9, step_min_ohm = 241.63, step_max_ohm = 242.44, step_ratio = 1.0033, gate_excursion_v = 0 |

### strobe

| Corner | Figures |
|---|---|
| x_ss_hot | iavg_strobe = -9.4243e-06, iavg_idle = -1.7843e-10, ir_ref = -1.7654e-05, ic_ref = -1.1035e-05, t_stb_ns = 52.35, t_stb_fall_ns = 1.25, i_strobe_ua = 9.4243, stb_idle_v = 2.9528e-07, i_strobe_idle_na = 0.17843, stb_early_v = 1.7303e-05, rc_ns = 62.507, stb_per_rc = 0.8375 |
| x_ff_lowv | iavg_strobe = -1.0476e-05, iavg_idle = -2.7937e-10, ir_ref = -2.3201e-05, ic_ref = -8.6583e-06, t_stb_ns = 32, t_stb_fall_ns = 1, i_strobe_ua = 10.476, stb_idle_v = 2.7905e-07, i_strobe_idle_na = 0.27937, stb_early_v = 2.1788e-05, rc_ns = 37.319, stb_per_rc = 0.85746 |
| x_ss_rclo | iavg_strobe = -9.9978e-06, iavg_idle = -1.0555e-10, ir_ref = -2.5041e-05, ic_ref = -8.6583e-06, t_stb_ns = 30.5, t_stb_fall_ns = 1.3, i_strobe_ua = 9.9978, stb_idle_v = 2.2337e-07, i_strobe_idle_na = 0.10555, stb_early_v = 1.1777e-05, rc_ns = 34.576, stb_per_rc = 0.88211 |
| x_ff_rchi | iavg_strobe = -1.0998e-05, iavg_idle = -2.9794e-10, ir_ref = -1.7381e-05, ic_ref = -1.1035e-05, t_stb_ns = 51.6, t_stb_fall_ns = 0.83372, i_strobe_ua = 10.998, stb_idle_v = 2.8311e-07, i_strobe_idle_na = 0.29794, stb_early_v = 1.6948e-05, rc_ns = 63.489, stb_per_rc = 0.81274 |

### Rows at these corners, as the sign-off tool judged them

- row settle_error, met on the schematic: 0.0032 % (at most 0.1) at x_ff_rchi; 4 values from 0.001 to 0.0032
- row phase_margin, met on the schematic: 73.6591 deg (at least 62, at most 78) at x_ss_hot; 4 values from 70.097 to 73.659
- row dc_gain, met on the schematic: 66.0822 dB (at least 66) at x_ff_lowv; 4 values from 66.082 to 74.83
- row wake_time, met on the schematic: 8.48454 us (at most 20) at x_ff_rchi; 4 values from 8.4568 to 8.4845
- row active_current, met on the schematic: 380.603 uA (at most 600) at x_ff_lowv; 4 values from 242.61 to 380.6
- row pd_current, met on the schematic: 0.0405412 uA (at most 2) at x_ff_rchi; 4 values from 0.00019547 to 0.040541
- row settle_100ns, met on the schematic: 69.536 ns (at most 100) at x_ff_rchi; 4 values from 41.821 to 69.536
- row function_tt, met on the schematic: 0.0933198 % (at most 0.5) at x_ff_lowv; 4 values from 0.018987 to 0.09332
- row function, met on the schematic: 0.0933198 % (at most 0.5) at x_ff_lowv; 4 values from 0.018987 to 0.09332
- row stability, met on the schematic: 45.5605 deg (at least 45) at x_ss_rclo; 4 values from 45.56 to 56.03
- row startup, met on the schematic: 0.372326 us (at most 5) at x_ss_rclo; 4 values from 0.27939 to 0.37233
