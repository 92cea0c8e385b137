// Reset test of gs_cal (rtl/gs_cal.sv, or its gate netlist), Icarus -g2012:
// no output unknown (x or z) at any clock edge once pd has been high, pd
// asserted at random moments (fixed seed) in the wait, mid-search and after
// ready, with random widths. gs_cal runs alone, with its default wait and
// decision counts: dec is a random bit (fixed seed) in each compare period, and outside them x (DEC_X = 1; the
// RTL must not read dec there) or a random bit (DEC_X = 0, for a gate
// netlist, whose gates pass an x on a deselected input pessimistically).
// benches/logic.py reads its last lines:
//   unknown_outputs = N   outputs unknown, summed over every check instant
//   reset_errors = N      outputs not at their reset value while pd is high
// each listed above as "UNKNOWN ..." or "RESET ..." (the first 20).
// Check instants: both edges of phi2 (gs_cal's clock), AFTER_NS after each
// of them, and AFTER_NS after pd rises; from the first rise of pd at time 0.
// The reset values are checked from AFTER_NS after pd rises on (a clock edge
// less than that after pd's rise reads the gates' reset still on its way).
`timescale 1ns/1ps

module logic_reset_tb #(
  parameter int SEED   = 7,
  parameter int NPULSE = 60,            // pd pulses
  parameter bit DEC_X  = 1,
  parameter real AFTER_NS = 1.0         // checks after an edge: 1 ns for the RTL,
                                        // more for a netlist with unit delays
);
  localparam int  NB   = 10;          // gs_cal's defaults: the wait ...
  localparam int  NCMP = 3 + 5 + 5 + 5; // ... and its compare periods (ND3..ND0)
  localparam int  NCAL = NB + NCMP;     // periods from pd's fall to ready
  localparam real T    = 400.0;

  logic phi2 = 0;
  initial begin
    #225;
    forever begin phi2 = 1; #150; phi2 = 0; #250; end
  end

  logic       pd, dec, dbit;
  logic       cal, hold, track, cmpen, ready;
  logic [3:0] code;
  integer     seed = SEED;

  gs_cal dut (.clk(phi2), .pd(pd), .dec(dec), .cal(cal), .hold(hold),
              .track(track), .cmpen(cmpen), .code(code), .ready(ready));

  // dec: a fresh random bit at each rise of phi2 (the comparator fires in
  // phi2); outside a compare period x, or a random bit
  always @(posedge phi2) dbit = $random(seed);
  always @(*) dec = cmpen ? dbit : (DEC_X ? 1'bx : dbit);

  integer n_unknown = 0, n_reset = 0, n_checks = 0, nlisted = 0;
  real    t_pd_rose = 0.0;
  always @(posedge pd) t_pd_rose = $realtime;
  logic   armed = 0;                    // pd has been high

  task automatic check(input string where);
    logic [8:0] v;
    integer i;
    if (!armed) return;
    n_checks++;
    v = {cal, hold, track, cmpen, code, ready};
    for (i = 0; i < 9; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
        n_unknown++;
        if (nlisted < 20) begin
          nlisted++;
          $display("UNKNOWN %0.3f us (%s, pd %b): cal hold track cmpen code ready = %b %b %b %b %b %b",
                   $realtime / 1000.0, where, pd, v[8], v[7], v[6], v[5], v[4:1], v[0]);
        end
      end
    // the reset values from AFTER_NS after pd rose (a gate netlist's reset
    // takes its unit delays through pd's buffers to the registers)
    if (pd === 1'b1 && $realtime - t_pd_rose >= AFTER_NS - 0.001 &&
        v !== {4'b0000, 4'b1000, 1'b0}) begin
      n_reset++;
      if (nlisted < 20) begin
        nlisted++;
        $display("RESET %0.3f us (%s): cal hold track cmpen code ready = %b %b %b %b %b %b, want 0 0 0 0 1000 0",
                 $realtime / 1000.0, where, v[8], v[7], v[6], v[5], v[4:1], v[0]);
      end
    end
  endtask

  always @(posedge phi2) check("phi2 rose");
  always @(negedge phi2) check("phi2 fell");
  always @(posedge phi2) begin #(AFTER_NS); check("after phi2 rose"); end
  always @(negedge phi2) begin #(AFTER_NS); check("after phi2 fell"); end
  always @(posedge pd)   begin armed = 1; #(AFTER_NS); check("after pd rose"); end

  // a random wait of lo_ns to hi_ns whole ns, ending 0.3 ns past a whole ns
  task automatic rnd_delay(input integer lo_ns, input integer hi_ns);
    integer r;
    r = $random(seed);
    if (r < 0) r = -r;
    #(lo_ns + r % (hi_ns - lo_ns + 1) + 0.3 - ($realtime - $floor($realtime)));
  endtask

  integer i, ready_seen = 0;
  always @(posedge ready) ready_seen++;

  initial begin
    pd = 1;                             // from x at time 0: the power-on rule
    #1010.3;
    for (i = 0; i < NPULSE; i++) begin
      pd = 0;
      // up to three periods past ready: the wait, every bit's decisions, done
      rnd_delay(10, integer'((NCAL + 3) * T));
      pd = 1;
      rnd_delay(3, 700);
    end
    pd = 0;
    repeat (NCAL + 1) @(negedge phi2);
    #5;
    if (!ready) begin
      n_reset++;
      $display("RESET: ready not high %0d periods after the last release", NCAL + 1);
    end
    $display("checks = %0d", n_checks);
    $display("ready_seen = %0d", ready_seen);
    $display("unknown_outputs = %0d", n_unknown);
    $display("reset_errors = %0d", n_reset);
    $finish;
  end
endmodule
