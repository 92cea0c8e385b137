// gs_stage_model: real-number model of the grus-settle stage (Icarus -g2012).
//
// The stage as gs_cal and the next stage see it, at one trim code:
//   phi1        out is reset to vref + offset (the phi1e reset loop), and vin
//               is sampled (its value when phi1 falls is kept)
//   phi2        out steps from vref + offset toward
//                 target = vref + gain (vin_s - vref)             (cal = 0)
//                 target = vref + offset + cal_step_v             (cal = 1)
//               (offset: where the reset leaves out; gain: the final value's
//               distance from vref over vin's, so the phi2 offset is in it)
//               slew-limited, then the two-pole step response of the
//               phi2 loop (Yang, Chapter II, eqs. 7-9), with a slow tail
//               (below) on top
//   gap         out holds
//   pd = 1      out = vref, bias_ok = 0; bias_ok rises t_bias_us after pd
//               falls, and until then out stays at vref
//
// The two-pole response of a step A, with x = wn t (wn = 2 pi fn) and damping
// k (zeta), normalised to 1 (Yang, eqs. 7-9):
//   k > 1:  s(x) = 1 - [exp(-k1 x)/k1 - exp(-k2 x)/k2] / (2 sqrt(k^2 - 1)),
//           k1 = k - sqrt(k^2 - 1), k2 = k + sqrt(k^2 - 1)          (7)
//   k = 1:  s(x) = 1 - (1 + x) exp(-x)                              (8)
//   k < 1:  s(x) = 1 - [k/sqrt(1 - k^2) sin(sqrt(1 - k^2) x)
//                       + cos(sqrt(1 - k^2) x)] exp(-k x)            (9)
// Slewing: the linear response's steepest slope is A wn m(k), m the peak of
// ds/dx. Where that exceeds the slew rate SR (sr_pos_vus rising, sr_neg_vus
// falling), out first ramps at SR until the step left, A', meets
// A' wn m(k) = SR, then follows the two-pole response of A' from there.
//
// Slow tail: after the loop has settled, out still drifts toward its final
// value, slowly (~0.3 us; its node is not traced: gs_ota's class-AB gate g7,
// fed through its resistor XRF, is the candidate), by ~0.02 % of the step at
// the phase's end. The model gives it one time constant, fitted inside the
// phase, where the settling is judged (doc/design-notes.md 65). With s the two-pole part's progress (0 to 1) and tt the time from
// phi2's rise, out gains
//   vstep * tail * s * exp(-tt / tail_tau_ns),
// tail = tail_rise_per_v for a rising step and tail_fall_per_v for a
// falling one (the class-AB stage is not symmetric). The sweep and wake
// benches read the final value after a 2 us phi2, so the tail sits between
// the phase's end and that final value.
//
// The damping and natural frequency depend on the step's height: the
// class-AB output stage (XM7 coupled to n1) carries more current in a large
// step. With each fitting network on its own bias and vref, the three
// heights' dampings lie within ~0.05 of one another (doc/design-notes.md 64;
// a shared vref had made the small step look far less damped). They are fitted, per code, from steps of three heights
// in the phi2 network (benches/model.py): a_small_v (the small step:
// zeta_cN, fn_hz_cN), a_cal_v (the calibration step's height: zeta_cal_cN,
// fn_cal_hz_cN) and a_big_v (the 0.5 V step: zeta_big_cN, fn_big_hz_cN);
// between those heights both are linear in the step's height, and held
// outside them.
//
// Decision (as gs_strobe and gs_comp): in a compare period (hold = track =
// cmpen = 1) Ct holds out at the strobe, t_stb_ns after phi2 rises (t), and
// Ch holds out at phi2e's fall, T_HOLD_NS after phi2 rises (h), in the same
// phase. From 3 ns after that until the next decision, at the period's
// trial code c,
//   dec = (tmh_mv(c) + vos_die_mv + n) > 0                     (table)
//   dec = ((t - h) in mV + vos_dec_mv + vos_die_mv + n) > 0     (no table)
// tmh_mv(c) (keys tmh_mv_c0 .. tmh_mv_c15, all or none): the transistor
// stage's own t - h just before gs_comp fires, read at each code through the
// wake's sequence (benches/model.py, decision deck of the stage): it holds
// what the model's out does not (the switches' charge, Ct's lag, the code
// before's history). Without the table the model decides on its own t and h
// with one offset, vos_dec_mv (the logic bench's cases). vos_die_mv: the
// comparator's residual offset of one die; n: the decision's noise, a fresh
// Gaussian draw of sigma sigma_dec_mv per decision from the seed dec_seed
// ($dist_normal, so a run is repeatable). The three keys are optional (0, 0,
// 1). Before bias_ok, dec = 0.
//
// WAVE = 0 leaves out at vref (no step is computed): the decision then
// rests on the table alone, and a wake costs a few events a period, so that
// tens of thousands of wakes run in minutes (the calibration statistics,
// tools/calstats.py). Without a table WAVE must be 1.
`timescale 1ns/1ps

module gs_stage_model #(parameter string PARAMS = "model_params.txt",
                        parameter int WAVE = 1) (
  input  logic       pd,
  input  logic       phi1, phi2,
  input  logic       cal, hold, track, cmpen,
  input  logic [3:0] code,
  input  real        vin, vref,
  output real        out,
  output logic       dec,
  output logic       bias_ok
);

  localparam real PI = 3.14159265358979;
  localparam real DT = 0.05;            // ns: out is re-evaluated this often
  localparam real T_HOLD_NS = 137.0;    // ns: phi2e falls this long after phi2 rises
                                        // (the harness's phi2e, 12 ns before phi2 ends)

  // ---- parameters (read at time 0) ----
  real fn_hz [16], zeta [16];           // small step
  real fn_cal_hz [16], zeta_cal [16];   // calibration step
  real fn_big_hz [16], zeta_big [16];   // 0.5 V step
  real a_small_v, a_cal_v, a_big_v;
  real sr_pos_vus, sr_neg_vus, t_stb_ns, vos_dec_mv, t_bias_us;
  real gain, offset_mv, cal_step_v;
  real tail_rise_per_v, tail_fall_per_v, tail_tau_ns;
  real tmh_mv [16];                     // the stage's t - h per code (optional)
  real vos_die_mv = 0.0, sigma_dec_mv = 0.0;
  integer dec_seed = 1;
  bit have_table = 1'b0;
  bit params_ok = 1'b0;                 // the file has been read and checked

  // one key: its value stored; returns the key's index, or -1 if unknown
  localparam int NKEYS = 6 * 16 + 14;
  function automatic int set_key(input string name, input real val);
    for (int n = 0; n < 16; n++) begin
      if (name == $sformatf("fn_hz_c%0d", n))      begin fn_hz[n] = val;     return n; end
      if (name == $sformatf("zeta_c%0d", n))       begin zeta[n] = val;      return 16 + n; end
      if (name == $sformatf("fn_cal_hz_c%0d", n))  begin fn_cal_hz[n] = val; return 32 + n; end
      if (name == $sformatf("zeta_cal_c%0d", n))   begin zeta_cal[n] = val;  return 48 + n; end
      if (name == $sformatf("fn_big_hz_c%0d", n))  begin fn_big_hz[n] = val; return 64 + n; end
      if (name == $sformatf("zeta_big_c%0d", n))   begin zeta_big[n] = val;  return 80 + n; end
    end
    if (name == "a_small_v") begin a_small_v = val; return 96; end
    if (name == "a_cal_v") begin a_cal_v = val; return 97; end
    if (name == "a_big_v") begin a_big_v = val; return 98; end
    if (name == "sr_pos_vus") begin sr_pos_vus = val; return 99; end
    if (name == "sr_neg_vus") begin sr_neg_vus = val; return 100; end
    if (name == "t_stb_ns") begin t_stb_ns = val; return 101; end
    if (name == "vos_dec_mv") begin vos_dec_mv = val; return 102; end
    if (name == "t_bias_us") begin t_bias_us = val; return 103; end
    if (name == "gain") begin gain = val; return 104; end
    if (name == "offset_mv") begin offset_mv = val; return 105; end
    if (name == "cal_step_v") begin cal_step_v = val; return 106; end
    if (name == "tail_rise_per_v") begin tail_rise_per_v = val; return 107; end
    if (name == "tail_fall_per_v") begin tail_fall_per_v = val; return 108; end
    if (name == "tail_tau_ns") begin tail_tau_ns = val; return 109; end
    // optional: the decision's table and its offset and noise
    for (int n = 0; n < 16; n++)
      if (name == $sformatf("tmh_mv_c%0d", n)) begin tmh_mv[n] = val; return NKEYS + n; end
    if (name == "vos_die_mv") begin vos_die_mv = val; return NKEYS + 16; end
    if (name == "sigma_dec_mv") begin sigma_dec_mv = val; return NKEYS + 17; end
    if (name == "dec_seed") begin dec_seed = $rtoi(val); return NKEYS + 18; end
    return -1;
  endfunction

  bit seen [NKEYS + 19];

  initial begin : read_params
    int fd, n, r, idx, nseen, ntable;
    string line, name, extra;
    real val;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "gs_stage_model: cannot open %s", PARAMS);
    n = 0;
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      n++;
      if (r == 0) continue;
      // '#' starts a comment
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin line = line.substr(0, i - 1); break; end
      name = ""; extra = "";
      r = $sscanf(line, "%s %g %s", name, val, extra);
      if (r <= 0 || name == "") continue;          // blank or comment only
      if (r != 2) $fatal(1, "gs_stage_model: %s line %0d is not 'name value': %s", PARAMS, n, line);
      idx = set_key(name, val);
      if (idx < 0) $fatal(1, "gs_stage_model: %s line %0d: unknown key %s", PARAMS, n, name);
      if (seen[idx]) $fatal(1, "gs_stage_model: %s line %0d: %s given twice", PARAMS, n, name);
      seen[idx] = 1'b1;
    end
    $fclose(fd);
    nseen = 0;
    for (int i = 0; i < NKEYS; i++) nseen += seen[i];
    if (nseen != NKEYS)
      $fatal(1, "gs_stage_model: %s gives %0d of the %0d keys", PARAMS, nseen, NKEYS);
    ntable = 0;
    for (int i = 0; i < 16; i++) ntable += seen[NKEYS + i];
    if (ntable != 0 && ntable != 16)
      $fatal(1, "gs_stage_model: %s gives %0d of the 16 tmh_mv_cN keys (all or none)", PARAMS, ntable);
    have_table = (ntable == 16);
    if (!(sigma_dec_mv >= 0.0))
      $fatal(1, "gs_stage_model: sigma_dec_mv %g is negative", sigma_dec_mv);
    if (!have_table && WAVE == 0)
      $fatal(1, "gs_stage_model: WAVE = 0 needs the decision's table (tmh_mv_cN)");
    for (int c = 0; c < 16; c++)
      if (!(fn_hz[c] > 0 && zeta[c] > 0 && fn_cal_hz[c] > 0 && zeta_cal[c] > 0 &&
            fn_big_hz[c] > 0 && zeta_big[c] > 0))
        $fatal(1, "gs_stage_model: code %0d: a natural frequency or damping is not positive", c);
    if (!(sr_pos_vus > 0 && sr_neg_vus > 0 && t_stb_ns > 0 && t_bias_us >= 0 && gain > 0 &&
          a_small_v > 0 && a_cal_v > a_small_v && a_big_v > a_cal_v))
      $fatal(1, "gs_stage_model: a slew rate, strobe, bias time, gain or step height is out of range");
    if (!(tail_tau_ns > 0 && tail_rise_per_v > -0.01 && tail_rise_per_v < 0.01 &&
          tail_fall_per_v > -0.01 && tail_fall_per_v < 0.01))
      $fatal(1, "gs_stage_model: the tail's time constant is not positive, or its amplitude is beyond 1 %% a volt");
    params_ok = 1'b1;
  end

  // ---- the two-pole step response, normalised (Yang, eqs. 7-9) ----
  function automatic real s2(input real x, input real k);
    real q, k1, k2;
    if (x <= 0) return 0.0;
    if (k > 1.0 + 1e-6) begin
      q = $sqrt(k * k - 1.0); k1 = k - q; k2 = k + q;
      return 1.0 - ($exp(-k1 * x) / k1 - $exp(-k2 * x) / k2) / (2.0 * q);       // (7)
    end else if (k >= 1.0 - 1e-6) begin
      return 1.0 - (1.0 + x) * $exp(-x);                                        // (8)
    end else begin
      q = $sqrt(1.0 - k * k);
      return 1.0 - (k / q * $sin(q * x) + $cos(q * x)) * $exp(-k * x);          // (9)
    end
  endfunction

  // peak of ds/dx over x (found once per step by sampling)
  function automatic real peak_slope(input real k);
    real m, d;
    m = 0.0;
    for (int i = 1; i <= 2000; i++) begin
      d = (s2(i * 0.005, k) - s2((i - 1) * 0.005, k)) / 0.005;
      if (d > m) m = d;
    end
    return m;
  endfunction

  // linear interpolation in the step's height between the three fits
  function automatic real by_height(input real a, input real y0, input real y1, input real y2);
    if (a <= a_small_v) return y0;
    if (a <= a_cal_v)   return y0 + (y1 - y0) * (a - a_small_v) / (a_cal_v - a_small_v);
    if (a <= a_big_v)   return y1 + (y2 - y1) * (a - a_cal_v) / (a_big_v - a_cal_v);
    return y2;
  endfunction

  // ---- state of one phi2 step ----
  real vo;                                 // out, as the model reads it back
  assign out = vo;
  real v0, vstep, wn, k, sr, t_sl, v_sl;   // start, step, rad/ns, damping, V/ns, slew time, out at its end
  real tail;                               // the slow tail's amplitude at phi2's rise, V
  real t2;                                 // phi2's rise
  real vin_s;                              // vin when phi1 fell
  real h, t;                               // Ch and Ct
  real t_pd_fall;
  logic stepping;                          // a phi2 step has begun (and phi2 is high)

  initial begin
    vo = 0.0; dec = 1'b0; bias_ok = 1'b0; h = 0.0; t = 0.0; vin_s = 0.0;
    t2 = 0.0; v0 = 0.0; vstep = 0.0; wn = 1.0; k = 1.0; sr = 1.0; t_sl = 0.0; v_sl = 0.0;
    tail = 0.0;
    stepping = 1'b0; t_pd_fall = 0.0;
  end

  // bias: bias_ok t_bias_us after pd's last fall; pd resets it at once. A
  // wait that pd cuts short (pd high, or fallen again, when it ends) starts
  // over from pd's last fall.
  always @(pd) begin
    if (pd) bias_ok <= 1'b0;
    else t_pd_fall = $realtime;
  end
  always begin : bias_wait
    real tf;
    wait (params_ok && !pd && !bias_ok);
    #0 tf = t_pd_fall;                   // after the block above has seen pd fall
    #(t_bias_us * 1000.0 - ($realtime - tf));
    if (!pd && t_pd_fall == tf) bias_ok = 1'b1;
  end

  always @(negedge phi1) vin_s = vin;

  // a phi2 step begins: its height, damping, frequency and slewing (not
  // with WAVE = 0: out is not computed)
  always @(posedge phi2) if (WAVE) begin : step_start
    real a, fn, m, c;
    int cd;
    cd = code;
    t2 = $realtime;
    v0 = vo;
    if (cal) vstep = vref + offset_mv * 1e-3 + cal_step_v - v0;
    else     vstep = vref + gain * (vin_s - vref) - v0;
    a  = (vstep < 0) ? -vstep : vstep;
    k  = by_height(a, zeta[cd], zeta_cal[cd], zeta_big[cd]);
    fn = by_height(a, fn_hz[cd], fn_cal_hz[cd], fn_big_hz[cd]);
    wn = 2.0 * PI * fn * 1e-9;                       // rad/ns
    sr = ((vstep >= 0) ? sr_pos_vus : sr_neg_vus) * 1e-3;   // V/ns
    tail = vstep * ((vstep >= 0) ? tail_rise_per_v : tail_fall_per_v);
    m  = peak_slope(k);
    c  = sr / (wn * m);                              // the largest step the loop takes linearly
    if (a > c) begin
      t_sl = (a - c) / sr;                           // ramp until A' = c is left
      v_sl = v0 + ((vstep >= 0) ? (a - c) : -(a - c));
    end else begin
      t_sl = 0.0;
      v_sl = v0;
    end
    stepping = 1'b1;
  end
  always @(negedge phi2) stepping = 1'b0;

  // out, re-evaluated every DT (WAVE = 0: out stays at vref)
  if (WAVE) begin : wave
  always #(DT) begin
    real tt, vl;
    if (pd || !bias_ok) vo = vref;
    else if (phi1) vo = vref + offset_mv * 1e-3;
    else if (phi2 && stepping) begin
      tt = $realtime - t2;
      if (tt < t_sl) vl = v0 + ((vstep >= 0) ? sr : -sr) * tt;
      else vl = v_sl + (v0 + vstep - v_sl) * s2(wn * (tt - t_sl), k);
      vo = vl;
      if (vstep != 0.0) vo = vl + tail * (vl - v0) / vstep * $exp(-tt / tail_tau_ns);
    end
  end
  end else begin : nowave
    always @(vref or pd or bias_ok) vo = vref;
  end

  // A compare period (hold, track and cmpen all 1): Ct holds out at the
  // strobe, Ch at phi2e's fall (T_HOLD_NS after phi2 rises) in the same
  // phase, and gs_comp decides 3 ns after that, before phi2 falls, at the
  // period's trial code
  always @(posedge phi2) begin : decide
    int cd;
    real n, tmh;
    if (track && cmpen && hold) begin
      cd = code;
      #(t_stb_ns);
      t = vo;
      #(T_HOLD_NS - t_stb_ns);
      h = vo;
      #(3.0);
      n = sigma_dec_mv * $itor($dist_normal(dec_seed, 0, 1000000)) * 1e-6;
      tmh = have_table ? tmh_mv[cd] : (t - h) * 1e3 + vos_dec_mv;
      dec = (tmh + vos_die_mv + n) > 0.0;
      if (!bias_ok || pd) dec = 1'b0;
    end
  end

endmodule
