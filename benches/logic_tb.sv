// Self-checking bench of gs_cal (rtl/gs_cal.sv) around the stage's
// real-number model (rtl/gs_stage_model.sv, its fixed interface), Icarus
// -g2012. benches/logic.py compiles it once for each parameter file of the
// model (tests/cases/logic_params_*.txt, as GS_PARAMS), and twice more with
// a noisy comparator, and reads its last lines:
//   failures = N        every failed check, each listed above as "FAIL ..."
//   code = C, best = B  the calibrated code, the fastest code
//   flips = F, count_over_last = L, ties = T
//                       decisions flipped on their way to gs_cal; bits where
//                       the count kept or cleared the bit against the bit's
//                       last decision; bits decided by a tie
//
// Groups of models:
//  1. 16 models at fixed codes 0-15, in operation (cal = 0): the 0.5 V
//     output step in a 150 ns phase, sampled every 0.1 ns, against its final
//     value from a 2 us phase; the settling time to 0.1 % of the step per
//     code, and the fastest code (best).
//  2. the same 16 models then calibrating (cal = 1): one compare period
//     (hold = track = cmpen = 1: t at the strobe, h at phi2e's fall, the
//     decision before phi2 falls); each model's decision at its code (the
//     search's oracle: what a trial at that code reads).
//  3. gs_cal clocked by phi2 and driving one model, vin a live tone: pd
//     released at a random moment (fixed seed SEED), a whole calibration,
//     then NPD pd pulses at random moments (every other one mid-search, the
//     rest anywhere from the wait to after ready; widths 5-900 ns), and a
//     last whole calibration.
// A noisy comparator (FLIP_PCT > 0): the model's decision reaches gs_cal
// inverted in FLIP_PCT % of the compare periods, drawn at each rise of phi2
// from a fixed seed (the model itself is noiseless). gs_cal then sees
// decisions that alternate within a bit, and its code must follow the count
// of each bit's decisions, not the last one. ND_OVR = 1 gives gs_cal this
// bench's NB and ND3..ND0 (even counts for the ties); ND_OVR = 0 leaves it
// its defaults, which the reference below then checks (NB = 10, 3 5 5 5).
// Checks:
//  - every period, gs_cal's outputs against a reference of the search
//    written here (cal, hold, track, cmpen, code, ready: NB wait periods,
//    then ND_i compare periods for bit i at its trial code, the bit kept
//    when 2 x ones >= ND_i over the decisions gs_cal was given, a tie kept,
//    then ready), 1 ns after each falling edge of phi2 and at each rise of
//    phi1 and phi2;
//  - while pd is high, and 1 ns after it rises, every output at its reset
//    value (code 1000b, the rest 0);
//  - after each whole calibration with a noiseless comparator: the code
//    equals the search over the oracle's decisions (with the bias's timing,
//    below), lies within one code of the fastest, and every whole
//    calibration lands on the same code;
//  - with a noisy comparator: at least one bit decided by its count against
//    its last decision (or the case showed nothing), and with even counts
//    at least one tie;
//  - a late bias (the model's t_bias_us beyond the wait): a compare period
//    whose decision comes before bias_ok reads undershoot (the model holds
//    out at vref, t = h); gs_cal still ends on time with ready = 1 and holds
//    its code until pd. Such a code is judged against the oracle's
//    prediction, not against the fastest code (gs_bias starts within
//    3.31 us at the slow hot crossing, inside the wait's 3.6 us at least).
`timescale 1ns/1ps

// The model's parameter file comes in as a macro, GS_PARAMS (iverilog
// -DGS_PARAMS='"FILE"'): Icarus 13 elaborates a string parameter given as a
// literal, but not one passed on from a parameter of this module.
`ifndef GS_PARAMS
`define GS_PARAMS "model_params.txt"
`endif

module logic_tb #(
  parameter int SEED     = 1,
  parameter int NPD      = 8,           // pd pulses at random moments
  parameter int FLIP_PCT = 0,           // decisions flipped, % (a noisy comparator)
  parameter int ND_OVR   = 0,           // 1: gs_cal gets NB and ND3..ND0 below
  parameter int ND3 = 3, ND2 = 5, ND1 = 5, ND0 = 5   // decisions per bit
);

  localparam int  NB    = 10;           // gs_cal's wait, periods
  localparam int  NCMP  = ND3 + ND2 + ND1 + ND0;   // compare periods
  localparam int  NCAL  = NB + NCMP;    // periods from pd's fall to ready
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
    #0.5 phi2f = 0; #12.5 calf = 1; holdf = 1; trackf = 1; #12.5;
    // period C, calibrating: one compare period; the decision is read
    // before phi2 falls
    phi1f = 1; #200; phi1f = 0; #25; phi2f = 1; #149.5;
    for (c = 0; c < 16; c++) dd[c] = dec_f[c];
    #0.5 phi2f = 0; #12.5 holdf = 0; trackf = 0; calf = 0; #12.5;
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
  logic       pd, dec, dec_m, bias_ok;  // pd rises from x at time 0
  logic       cal, hold, track, cmpen, ready;
  logic [3:0] code;
  real        out;

  if (ND_OVR) begin : g_ovr
    gs_cal #(.NB(NB), .ND3(ND3), .ND2(ND2), .ND1(ND1), .ND0(ND0)) dut (
      .clk(phi2), .pd(pd), .dec(dec), .cal(cal), .hold(hold), .track(track),
      .cmpen(cmpen), .code(code), .ready(ready));
  end else begin : g_def
    gs_cal dut (
      .clk(phi2), .pd(pd), .dec(dec), .cal(cal), .hold(hold), .track(track),
      .cmpen(cmpen), .code(code), .ready(ready));
  end

  gs_stage_model #(.PARAMS(`GS_PARAMS)) stage (
    .pd(pd), .phi1(phi1), .phi2(phi2), .cal(cal), .hold(hold), .track(track),
    .cmpen(cmpen), .code(code), .vin(vtone), .vref(vref), .out(out),
    .dec(dec_m), .bias_ok(bias_ok));

  // ---- the comparator as gs_cal sees it: the model's decision, flipped in
  //      FLIP_PCT % of the periods (drawn at each rise of phi2, fixed seed)
  integer fseed = SEED * 7919 + 13;
  integer n_flips = 0;
  logic   flip = 1'b0;
  always @(posedge phi2) begin : draw_flip
    integer r;
    r = $random(fseed);
    if (r < 0) r = -r;
    flip = (FLIP_PCT > 0) && (r % 100 < FLIP_PCT);
    if (flip && cmpen && !pd) n_flips++;
  end
  assign dec = dec_m ^ flip;

  function automatic integer nd_of(input integer b);
    return b == 3 ? ND3 : (b == 2 ? ND2 : (b == 1 ? ND1 : ND0));
  endfunction

  // ---- the reference search, advanced at each falling edge of phi2
  //      r_n: falling edges since pd fell (0 in reset); r_j: compare
  //      periods done; r_k, r_ones: decisions and overshoots of this bit
  integer     r_n = 0, r_j = 0, r_k = 0, r_ones = 0;
  logic       r_cal = 0, r_hold = 0, r_track = 0, r_ready = 0;
  logic [3:0] r_code = 4'b1000;
  integer     r_bit = 3;
  real        t_release = 0.0, t_bias = -1.0;
  real        t_cmp [0:NCMP-1];         // each compare period's phi2 rise
  logic       d_seen [0:NCMP-1];        // the decision gs_cal was given there
  integer     n_over_last = 0, n_ties = 0;

  integer cut_wait = 0, cut_search = 0, cut_done = 0;
  always @(posedge pd) begin
    // where the pulse cut the calibration, then the reference's reset
    if ($realtime > 1.0) begin
      if (r_n < NB) cut_wait++;
      else if (r_n < NCAL) cut_search++;
      else cut_done++;
    end
    r_n = 0; r_j = 0; r_k = 0; r_ones = 0;
    r_cal = 0; r_hold = 0; r_track = 0; r_ready = 0;
    r_code = 4'b1000; r_bit = 3; t_bias = -1.0;
  end
  always @(negedge pd) t_release = $realtime;
  always @(posedge bias_ok) t_bias = $realtime;
  always @(posedge phi2) if (!pd && r_track) t_cmp[r_j] = $realtime;

  always @(negedge phi2) if (!pd) begin : reference
    logic keep;
    r_n = r_n + 1;
    if (r_n < NB) r_cal = 1;
    else if (r_n == NB) begin           // the wait ends: bit 3's trial
      r_cal = 1; r_hold = 1; r_track = 1;
      r_bit = 3; r_code = 4'b1000; r_j = 0; r_k = 0; r_ones = 0;
    end else if (r_track) begin         // a compare period ends: count
      d_seen[r_j] = dec;
      r_j = r_j + 1;
      r_k = r_k + 1;
      if (dec === 1'b1) r_ones = r_ones + 1;
      if (r_k == nd_of(r_bit)) begin    // the bit's last decision: decide
        keep = (2 * r_ones >= nd_of(r_bit));
        if (2 * r_ones == nd_of(r_bit)) n_ties++;
        if (keep !== dec) n_over_last++;
        if (!keep) r_code[r_bit] = 1'b0;
        r_k = 0; r_ones = 0;
        if (r_bit == 0) begin
          r_cal = 0; r_hold = 0; r_track = 0; r_ready = 1;
        end else begin
          r_bit = r_bit - 1; r_code[r_bit] = 1'b1;
        end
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

  // ---- what compare period j should have read at trial code `trial`, from
  //      the oracle and the bias: 0/1, or x where bias_ok rose between that
  //      period's phi1 and its decision (140 ns after phi2 rises)
  function automatic logic predicted(input integer j, input logic [3:0] trial);
    real tc;
    tc = t_cmp[j];
    if (t_bias >= 0.0 && t_bias <= tc - 30.0) return dd[trial];     // reset and step biased
    if (t_bias < 0.0 || t_bias >= tc + 141.0) return 1'b0;           // no bias at the decision
    return 1'bx;
  endfunction

  // the search over predicted decisions, counted as gs_cal counts; an x is
  // taken both ways
  function automatic logic [3:0] sar(input logic amb_as);
    logic [3:0] c;
    logic d;
    integer b, j, k, ones;
    c = 4'b0000;
    j = 0;
    for (b = 3; b >= 0; b--) begin
      c[b] = 1'b1;
      ones = 0;
      for (k = 0; k < nd_of(b); k++) begin
        d = predicted(j, c);
        if (d === 1'bx) d = amb_as;
        if (d === 1'b1) ones++;
        j++;
      end
      if (2 * ones < nd_of(b)) c[b] = 1'b0;
    end
    return c;
  endfunction

  integer ncal = 0, first_code = -1, late_seen = 0;
  task automatic judge_calibration();
    logic [3:0] e0, e1;
    logic late;
    integer j, away;
    ncal++;
    wait (fixed_done);
    if (t_bias < 0.0 && $realtime - t_release > T_BIAS_NS + 50.0)
      fail($sformatf("calibration %0d: bias_ok has not risen %0.3f us after pd fell (t_bias_us %0.3f)",
                     ncal, ($realtime - t_release) / 1000.0, T_BIAS_NS / 1000.0));
    if (t_bias >= 0.0 && (t_bias - t_release < T_BIAS_NS || t_bias - t_release > T_BIAS_NS + 50.0))
      fail($sformatf("calibration %0d: bias_ok rose %0.4f us after pd fell, not t_bias_us = %0.3f",
                     ncal, (t_bias - t_release) / 1000.0, T_BIAS_NS / 1000.0));
    for (j = 0; j < NCMP; j++)
      if (d_seen[j] !== 1'b0 && d_seen[j] !== 1'b1)
        fail($sformatf("calibration %0d: compare period %0d's decision was %b", ncal, j, d_seen[j]));
    late = (t_bias < 0.0) || (t_bias > t_cmp[0] - 30.0);
    away = code - best;
    if (away < 0) away = -away;
    if (FLIP_PCT > 0) begin
      // a noisy comparator: the code is the count's (checked every period
      // against the reference); how far noise moved it is shown, not judged
      $display("calibration %0d: noisy comparator, code %0d, fastest %0d, noiseless search %0d",
               ncal, code, best, sar(1'b0));
      return;
    end
    e0 = sar(1'b0);
    e1 = sar(1'b1);
    if (code !== e0 && code !== e1)
      fail($sformatf("calibration %0d: code %0d, but the model's decisions give %0d%s",
                     ncal, code, e0, e1 != e0 ? $sformatf(" or %0d", e1) : ""));
    if (late) begin
      late_seen++;
      $display("calibration %0d: bias_ok %0.3f us after pd fell, after the wait: code %0d (fastest %0d), held until pd",
               ncal, t_bias < 0.0 ? -1.0 : (t_bias - t_release) / 1000.0, code, best);
      for (j = 0; j < NCMP; j++)
        if ((t_bias < 0.0 || t_bias >= t_cmp[j] + 141.0) && d_seen[j] !== 1'b0)
          fail($sformatf("calibration %0d: compare period %0d decided before the bias, and read %b, not undershoot",
                         ncal, j, d_seen[j]));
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

  // a whole calibration from pd's fall: ready after NCAL periods, then the
  // code held (gs_cal's outputs checked every period meanwhile)
  task automatic whole_calibration();
    integer n;
    rnd_delay(0, 399);
    pd = 0;
    n = 0;
    // ready is read 0.5 ns after each fall of phi2 (gs_cal's outputs have
    // moved then), the figures 1 ns after it, with the reference's check
    while (n < NCAL + 4) begin
      @(negedge phi2); n++;
      #0.5;
      if (ready) break;
    end
    #0.5;
    if (!ready) fail($sformatf("ready not high %0d periods after pd fell", n));
    else if (n > NCAL) fail($sformatf("ready high %0d periods after pd fell, not %0d", n, NCAL));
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
      // the search (its NCMP periods after the wait), the rest anywhere up
      // to two periods past ready
      rnd_delay(0, 399);
      pd = 0;
      r = $random(seed); if (r < 0) r = -r;
      if (i % 2 == 0) cut = integer'(NB * T) + r % integer'((NCMP - 1) * T);
      else            cut = 50 + r % integer'((NCAL + 2) * T);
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
    if (FLIP_PCT > 0 && n_over_last == 0)
      fail("noisy comparator: no bit was decided by its count against its last decision");
    if (FLIP_PCT > 0 && (ND3 % 2 == 0 || ND2 % 2 == 0 || ND1 % 2 == 0 || ND0 % 2 == 0) && n_ties == 0)
      fail("noisy comparator with even counts: no bit was decided by a tie");
    $display("flips = %0d", n_flips);
    $display("count_over_last = %0d", n_over_last);
    $display("ties = %0d", n_ties);
    $display("code = %0d", code);
    $display("best = %0d", best);
    $display("late = %0d", late_seen);
    $display("failures = %0d", nfail);
    $finish;
  end

  // nothing may hang: a bound on the run
  initial begin
    #(16.0 * NCAL * T);
    fail($sformatf("the bench did not finish in %0d periods", 16 * NCAL));
    $display("failures = %0d", nfail);
    $finish;
  end
endmodule
