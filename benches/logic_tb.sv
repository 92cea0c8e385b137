// Self-checking bench of gs_cal (rtl/gs_cal.sv) around the stage's
// real-number model (rtl/gs_stage_model.sv, its fixed interface), Icarus
// -g2012. benches/logic.py compiles it once for each parameter file of the
// model (tests/cases/logic_params_*.txt, as GS_PARAMS) and reads its last lines:
//   failures = N        every failed check, each listed above as "FAIL ..."
//   code = C, best = B  the calibrated code, the fastest code
//
// Two groups of models run side by side:
//  1. 16 models at fixed codes 0-15, in operation (cal = 0): the 0.5 V
//     output step in a 150 ns phase, sampled every 0.1 ns, against its final
//     value from a 2 us phase; the settling time to 0.1 % of the step per
//     code, and the fastest code (best).
//  2. the same 16 models then calibrating (cal = 1): a hold period, then a
//     compare period; each model's decision at its code (the search's
//     oracle: what a trial at that code reads).
//  3. gs_cal clocked by phi2 and driving one model, vin a live tone: pd
//     released at a random moment (fixed seed SEED), a whole calibration,
//     then NPD pd pulses at random moments (every other one mid-search, the
//     rest anywhere from the wait to after ready; widths 5-900 ns), and a
//     last whole calibration.
// Checks:
//  - every period, gs_cal's outputs against a reference of the search
//    written here (cal, hold, track, cmpen, code, ready, from the decisions
//    the model gave), 1 ns after each falling edge of phi2 and at each rise
//    of phi1 and phi2;
//  - while pd is high, and 1 ns after it rises, every output at its reset
//    value (code 1000b, the rest 0);
//  - after each whole calibration: the code equals the search over the
//    oracle's decisions (with the bias's timing, below), lies within one code
//    of the fastest, and every whole calibration lands on the same code;
//  - a late bias (the model's t_bias_us beyond NB periods): a trial whose
//    strobe comes before bias_ok reads undershoot (the model holds out at
//    vref, t = h) and clears its bit; one whose hold ends before bias_ok and
//    whose strobe comes after it compares a step against vref and reads
//    overshoot; gs_cal still ends on time with ready = 1 and holds that code
//    until pd. Such a code is judged against that prediction, not against
//    the fastest code (design review R8: the start-up row bounds the bias
//    at 5 us, inside the 5.2 us wait).
`timescale 1ns/1ps

// The model's parameter file comes in as a macro, GS_PARAMS (iverilog
// -DGS_PARAMS='"FILE"'): Icarus 13 elaborates a string parameter given as a
// literal, but not one passed on from a parameter of this module.
`ifndef GS_PARAMS
`define GS_PARAMS "model_params.txt"
`endif

module logic_tb #(
  parameter int SEED = 1,
  parameter int NPD  = 8                // pd pulses at random moments
);

  localparam int  NB    = 13;           // gs_cal's wait, periods
  localparam real T     = 400.0;        // period, ns (2.5 MS/s)
  localparam real VREF  = 0.6;
  localparam real STEP  = 0.5;          // operating step at out, V
  localparam real BAND  = 0.001 * STEP; // 0.1 %
  localparam int  NS    = 1500;         // samples of a 150 ns phase, 0.1 ns
  localparam real NEVER = 1.0e6;        // settling time of a code that never settles

  integer nfail = 0;
  integer seed = SEED;

  // the model's bias start, read from its parameter file: the bench checks
  // that the model keeps it, or the late-bias cases would test nothing
  real T_BIAS_NS = -1.0;
  initial begin : read_bias
    integer fd, r;
    string line, name;
    real val;
    fd = $fopen(`GS_PARAMS, "r");
    if (fd == 0) begin $display("FAIL: cannot open %s", `GS_PARAMS); nfail++; end
    else begin
      while (!$feof(fd)) begin
        line = "";
        r = $fgets(line, fd);
        name = "";
        if (r > 0 && $sscanf(line, "%s %g", name, val) == 2 && name == "t_bias_us")
          T_BIAS_NS = val * 1000.0;
      end
      $fclose(fd);
      if (T_BIAS_NS < 0.0) begin $display("FAIL: no t_bias_us in %s", `GS_PARAMS); nfail++; end
    end
  end

  task automatic fail(input string what);
    nfail++;
    $display("FAIL %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // ---- phases of the search: phi1 0-200, phi2 225-375 ns of each period
  logic phi1 = 0, phi2 = 0;
  initial forever begin
    phi1 = 1; #200; phi1 = 0; #25; phi2 = 1; #150; phi2 = 0; #25;
  end

  real vref = VREF;
  real vtone;                           // vin live through calibration (review R4)
  initial forever begin
    vtone = VREF + 0.2 * $sin(2.0 * 3.14159265 * 97.3e3 * $realtime * 1e-9);
    #10;
  end

  // ======================================================================
  // 1 and 2: the model at fixed codes
  // ======================================================================
  logic phi1f = 0, phi2f = 0, pdf = 1;
  logic calf = 0, holdf = 0, trackf = 0;
  real  vstep = VREF + STEP / 2.0;      // out steps 0.5 V above vref
  real  fin [0:15];                     // final value per code
  real  wf  [0:15][0:NS-1];             // the 150 ns phase per code
  real  ts  [0:15];                     // settling time per code, ns
  logic dd  [0:15];                     // decision per code (oracle)
  logic fixed_done = 0;
  integer best;

  real  out_f [0:15];
  logic dec_f [0:15], ok_f [0:15];

  genvar g;
  generate
    for (g = 0; g < 16; g++) begin : fx
      gs_stage_model #(.PARAMS(`GS_PARAMS)) fixed (
        .pd(pdf), .phi1(phi1f), .phi2(phi2f), .cal(calf), .hold(holdf),
        .track(trackf), .cmpen(trackf), .code(4'(g)), .vin(vstep), .vref(vref),
        .out(out_f[g]), .dec(dec_f[g]), .bias_ok(ok_f[g]));
    end
  endgenerate

  task automatic period_f(input real phi2_ns);
    phi1f = 1; #200; phi1f = 0; #25; phi2f = 1; #(phi2_ns); phi2f = 0; #25;
  endtask

  initial begin : fixed_codes
    integer c, k, n, last;
    #10 pdf = 0;
    n = 0;
    // the bias: at most 30 periods (12 us) after pd falls
    while (!ok_f[0] && n < 30) begin period_f(150.0); n++; end
    if (!ok_f[0]) fail("fixed-code models: bias_ok never rose in 12 us");
    period_f(150.0);                    // one period biased before measuring
    // period A, in operation: the 0.5 V step, sampled every 0.1 ns
    phi1f = 1; #200; phi1f = 0; #25; phi2f = 1;
    for (k = 0; k < NS; k++) begin
      #0.1;
      for (c = 0; c < 16; c++) wf[c][k] = out_f[c];
    end
    #0.01 phi2f = 0; #25;
    // period B: the same step in a 2 us phase gives its final value
    phi1f = 1; #200; phi1f = 0; #25; phi2f = 1; #1999.5;
    for (c = 0; c < 16; c++) fin[c] = out_f[c];
    #0.5 phi2f = 0; #12.5 calf = 1; holdf = 1; #12.5;
    // period C, calibrating: the hold period
    phi1f = 1; #200; phi1f = 0; #25; phi2f = 1; #150;
    phi2f = 0; #12.5 holdf = 0; trackf = 1; #12.5;
    // period D: the compare period; the decision is read before phi2 falls
    phi1f = 1; #200; phi1f = 0; #25; phi2f = 1; #149.5;
    for (c = 0; c < 16; c++) dd[c] = dec_f[c];
    #0.5 phi2f = 0; #12.5 trackf = 0; calf = 0; #12.5;
    // settling time: the last sample outside the band, plus one sample
    for (c = 0; c < 16; c++) begin
      last = -1;
      for (k = 0; k < NS; k++)
        if (wf[c][k] - fin[c] > BAND || fin[c] - wf[c][k] > BAND) last = k;
      ts[c] = (last == NS - 1) ? NEVER : 0.1 * (last + 1);
      if (fin[c] - VREF < 0.9 * STEP || fin[c] - VREF > 1.1 * STEP)
        fail($sformatf("fixed code %0d: final value %0.4f V is not a 0.5 V step above vref", c, fin[c]));
      if (dd[c] !== 1'b0 && dd[c] !== 1'b1)
        fail($sformatf("fixed code %0d: the model's decision is %b", c, dd[c]));
    end
    best = 0;
    for (c = 1; c < 16; c++) if (ts[c] < ts[best]) best = c;
    if (ts[best] >= NEVER) fail("no code settles to 0.1 % in the 150 ns phase");
    for (c = 0; c < 16; c++)
      $display("code %2d: settles in %8.1f ns, decision %b%s", c, ts[c], dd[c],
               c == best ? "  <- fastest" : "");
    fixed_done = 1;
  end

  // ======================================================================
  // 3: gs_cal and the model it calibrates
  // ======================================================================
  logic       pd, dec, bias_ok;         // pd rises from x at time 0
  logic       cal, hold, track, cmpen, ready;
  logic [3:0] code;
  real        out;

  gs_cal #(.NB(NB)) dut (
    .clk(phi2), .pd(pd), .dec(dec), .cal(cal), .hold(hold), .track(track),
    .cmpen(cmpen), .code(code), .ready(ready));

  gs_stage_model #(.PARAMS(`GS_PARAMS)) stage (
    .pd(pd), .phi1(phi1), .phi2(phi2), .cal(cal), .hold(hold), .track(track),
    .cmpen(cmpen), .code(code), .vin(vtone), .vref(vref), .out(out),
    .dec(dec), .bias_ok(bias_ok));

  // ---- the reference search, advanced at each falling edge of phi2
  //      r_n: falling edges since pd fell (0 in reset)
  integer     r_n = 0;
  logic       r_cal = 0, r_hold = 0, r_track = 0, r_ready = 0;
  logic [3:0] r_code = 4'b1000;
  integer     r_bit = 3;
  real        t_release = 0.0, t_bias = -1.0;
  // per trial (bit 3..0): when its hold ended and its compare phase rose
  real        t_hold_end [0:3], t_cmp_rise [0:3];
  logic       d_seen [0:3];

  integer cut_wait = 0, cut_search = 0, cut_done = 0;
  always @(posedge pd) begin
    // where the pulse cut the calibration, then the reference's reset
    if ($realtime > 1.0) begin
      if (r_n < NB) cut_wait++;
      else if (r_n < NB + 8) cut_search++;
      else cut_done++;
    end
    r_n = 0; r_cal = 0; r_hold = 0; r_track = 0; r_ready = 0;
    r_code = 4'b1000; r_bit = 3; t_bias = -1.0;
  end
  always @(negedge pd) t_release = $realtime;
  always @(posedge bias_ok) t_bias = $realtime;
  always @(posedge phi2) if (!pd && r_track) t_cmp_rise[r_bit] = $realtime;

  always @(negedge phi2) if (!pd) begin
    r_n = r_n + 1;
    if (r_n < NB) r_cal = 1;
    else if (r_n == NB) begin r_cal = 1; r_hold = 1; end
    else if (r_n <= NB + 8) begin
      if (r_hold) begin                 // the hold period ends
        t_hold_end[r_bit] = $realtime;
        r_hold = 0; r_track = 1;
      end else begin                    // the compare period ends: decide
        d_seen[r_bit] = dec;
        if (dec !== 1'b1) r_code[r_bit] = 1'b0;
        r_track = 0;
        if (r_bit == 0) begin r_cal = 0; r_ready = 1; end
        else begin r_bit = r_bit - 1; r_code[r_bit] = 1'b1; r_hold = 1; end
      end
    end
  end

  // ---- gs_cal against the reference (and at reset while pd is high)
  integer nlisted = 0;
  task automatic compare(input string where);
    logic [8:0] got, want;
    got  = {cal, hold, track, cmpen, code, ready};
    want = pd ? {4'b0000, 4'b1000, 1'b0} : {r_cal, r_hold, r_track, r_track, r_code, r_ready};
    if (got !== want) begin
      nfail++;
      if (nlisted < 20) begin
        nlisted++;
        $display("FAIL %0.3f us (%s, pd %b, period %0d after pd fell): cal hold track cmpen code ready = %b %b %b %b %b %b, want %b %b %b %b %b %b",
                 $realtime / 1000.0, where, pd, r_n,
                 got[8], got[7], got[6], got[5], got[4:1], got[0],
                 want[8], want[7], want[6], want[5], want[4:1], want[0]);
      end
    end
  endtask
  always @(negedge phi2) begin #1; compare("1 ns after phi2 fell"); end
  always @(posedge phi1) compare("phi1 rose");
  always @(posedge phi2) compare("phi2 rose");
  always @(posedge pd) begin #1; compare("1 ns after pd rose"); end

  // ---- what each trial should have read, from the oracle and the bias
  //      0/1, or x where bias_ok rose inside the trial's hold or compare phase
  function automatic logic predicted(input integer b, input logic [3:0] trial);
    real te, tc;
    te = t_hold_end[b];                 // the hold phase ends (h is held)
    tc = t_cmp_rise[b];                 // the compare phase rises (strobe after)
    if (t_bias >= 0.0 && t_bias <= te - 150.0) return dd[trial];   // biased throughout
    if (t_bias < 0.0 || t_bias >= tc + 150.0) return 1'b0;          // no bias at the strobe
    if (t_bias >= te && t_bias <= tc) return 1'b1;                  // h = vref, t a step
    return 1'bx;
  endfunction

  // the search over predicted decisions; an x is tried both ways
  function automatic logic [3:0] sar(input logic amb_as);
    logic [3:0] c;
    logic d;
    integer b;
    c = 4'b0000;
    for (b = 3; b >= 0; b--) begin
      c[b] = 1'b1;
      d = predicted(b, c);
      if (d === 1'bx) d = amb_as;
      if (d !== 1'b1) c[b] = 1'b0;
    end
    return c;
  endfunction

  integer ncal = 0, first_code = -1, late_seen = 0;
  task automatic judge_calibration();
    logic [3:0] e0, e1;
    logic late;
    integer b, away;
    ncal++;
    wait (fixed_done);
    if (t_bias < 0.0 && $realtime - t_release > T_BIAS_NS + 50.0)
      fail($sformatf("calibration %0d: bias_ok has not risen %0.3f us after pd fell (t_bias_us %0.3f)",
                     ncal, ($realtime - t_release) / 1000.0, T_BIAS_NS / 1000.0));
    if (t_bias >= 0.0 && (t_bias - t_release < T_BIAS_NS || t_bias - t_release > T_BIAS_NS + 50.0))
      fail($sformatf("calibration %0d: bias_ok rose %0.4f us after pd fell, not t_bias_us = %0.3f",
                     ncal, (t_bias - t_release) / 1000.0, T_BIAS_NS / 1000.0));
    late = (t_bias < 0.0) || (t_bias > t_hold_end[3] - 150.0);
    e0 = sar(1'b0);
    e1 = sar(1'b1);
    if (code !== e0 && code !== e1)
      fail($sformatf("calibration %0d: code %0d, but the model's decisions give %0d%s",
                     ncal, code, e0, e1 != e0 ? $sformatf(" or %0d", e1) : ""));
    for (b = 3; b >= 0; b--)
      if (d_seen[b] !== 1'b0 && d_seen[b] !== 1'b1)
        fail($sformatf("calibration %0d: the decision of bit %0d was %b", ncal, b, d_seen[b]));
    away = code - best;
    if (away < 0) away = -away;
    if (late) begin
      late_seen++;
      $display("calibration %0d: bias_ok %0.3f us after pd fell, after the wait: decisions %b%b%b%b (bits 3-0), code %0d (fastest %0d), held until pd",
               ncal, t_bias < 0.0 ? -1.0 : (t_bias - t_release) / 1000.0,
               d_seen[3], d_seen[2], d_seen[1], d_seen[0], code, best);
      for (b = 3; b >= 0; b--)
        if ((t_bias < 0.0 || t_bias >= t_cmp_rise[b] + 150.0) && d_seen[b] !== 1'b0)
          fail($sformatf("calibration %0d: bit %0d's strobe came before the bias, and read %b, not undershoot",
                         ncal, b, d_seen[b]));
    end else begin
      $display("calibration %0d: bias_ok %0.3f us after pd fell, code %0d, fastest %0d",
               ncal, (t_bias - t_release) / 1000.0, code, best);
      if (away > 1)
        fail($sformatf("calibration %0d: code %0d is %0d codes from the fastest, %0d",
                       ncal, code, away, best));
      if (first_code < 0) first_code = code;
      else if (code != first_code)
        fail($sformatf("calibration %0d: code %0d, but the first calibration gave %0d",
                       ncal, code, first_code));
    end
  endtask

  // a random wait of lo_ns to hi_ns whole ns, ending 0.33 ns past a whole
  // ns: pd never moves at a clock edge, at a check 1 ns after one, or on the
  // model's 0.05 ns evaluation grid (where its bias start races pd's fall:
  // doc/design-notes.md 50)
  task automatic rnd_delay(input integer lo_ns, input integer hi_ns);
    integer r;
    r = $random(seed);
    if (r < 0) r = -r;
    #(lo_ns + r % (hi_ns - lo_ns + 1) + 0.33 - ($realtime - $floor($realtime)));
  endtask

  // a whole calibration from pd's fall: ready after NB + 8 periods, then
  // the code held (gs_cal's outputs checked every period meanwhile)
  task automatic whole_calibration();
    integer n;
    rnd_delay(0, 399);
    pd = 0;
    n = 0;
    while (!ready && n < NB + 12) begin @(negedge phi2); n++; end
    #1;
    if (!ready) fail($sformatf("ready not high %0d periods after pd fell", n));
    else judge_calibration();
    repeat (6) @(negedge phi2);         // the code held; outputs compared
  endtask

  initial begin : scenario
    integer i, r, cut;
    pd = 1;                             // pd high from time 0 (the power-on rule)
    #1010;
    whole_calibration();
    pd = 1;                             // pd after ready ends the first one
    rnd_delay(5, 900);
    for (i = 0; i < NPD; i++) begin
      // release, then pd again at a random moment: every other pulse inside
      // the search (its 8 periods after the wait), the rest anywhere up to
      // two periods past ready
      rnd_delay(0, 399);
      pd = 0;
      r = $random(seed); if (r < 0) r = -r;
      if (i % 2 == 0) cut = integer'(NB * T) + r % integer'(7 * T);
      else            cut = 50 + r % integer'((NB + 10) * T);
      rnd_delay(cut, cut);
      pd = 1;
      rnd_delay(5, 900);                // pulse widths 5-900 ns
    end
    whole_calibration();
    #10;
    if (ncal != 2) fail($sformatf("%0d whole calibrations judged, not 2", ncal));
    // where each pd pulse cut a calibration (the first one's end included)
    $display("pd rose in the wait %0d, mid-search %0d, after ready %0d times",
             cut_wait, cut_search, cut_done);
    if (cut_search < NPD / 2) fail($sformatf("only %0d pd pulses fell mid-search", cut_search));
    $display("code = %0d", code);
    $display("best = %0d", best);
    $display("late = %0d", late_seen);
    $display("failures = %0d", nfail);
    $finish;
  end

  // nothing may hang: a bound on the run
  initial begin
    #(200.0 * T);
    fail("the bench did not finish in 200 periods");
    $display("failures = %0d", nfail);
    $finish;
  end
endmodule
