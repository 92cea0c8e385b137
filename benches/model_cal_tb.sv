// Calibration driver of the model bench (benches/model.py) and of the
// calibration statistics (tools/calstats.py): gs_cal around gs_stage_model,
// as the wake bench puts gs_cal around the transistor stage: phi1 and phi2
// at 2.5 MS/s (phi1 0.5-200.5 ns, phi2 225.5-375.5 ns of each 400 ns period;
// gs_cal clocks on phi2), vin = vref + 0.25 V. Each wake: pd high for one
// period (gs_cal resets on its rising edge), released; gs_cal waits its NB
// periods, runs its binary search (one compare period a decision) and
// raises ready; the driver prints the code then. WAKES wakes in turn, one
// model (one die: its vos_die_mv and dec_seed from the parameter file), so
// that each wake's decisions take fresh draws of the noise.
//   WAKES = 1: "model_code = N" and "model_t_ready_us = T" (from pd's
//              release)
//   and "wake K code N" for each wake K
// WAVE = 0 runs the model without its waveform (the decision from its table
// alone: rtl/gs_stage_model.sv). No ready inside 60 periods of a wake is a
// failure.
// gs_cal runs with its own defaults (NB, ND3 .. ND0 as rtl/gs_cal.sv sets
// them); compiled with -DGS_CAL_ND it takes this bench's NB and ND3 .. ND0
// instead (the statistics' other splits, tools/calstats.py).
`timescale 1ns/1ps

module model_cal_tb;
  parameter int WAKES = 1;
  parameter int WAVE = 1;
  parameter int NB = 10;
  parameter int ND3 = 3, ND2 = 5, ND1 = 5, ND0 = 5;
  logic pd = 1'b0, phi1 = 1'b0, phi2 = 1'b0;
  logic cal, hold, track, cmpen, ready, dec, bias_ok;
  logic [3:0] code;
  real vref = 0.6, vin = 0.85, out;

`ifdef GS_CAL_ND
  gs_cal #(.NB(NB), .ND3(ND3), .ND2(ND2), .ND1(ND1), .ND0(ND0))
`else
  gs_cal
`endif
    ucal (.clk(phi2), .pd(pd), .dec(dec), .cal(cal), .hold(hold), .track(track),
          .cmpen(cmpen), .code(code), .ready(ready));
  gs_stage_model #(.WAVE(WAVE)) u (.pd(pd), .phi1(phi1), .phi2(phi2), .cal(cal), .hold(hold),
                    .track(track), .cmpen(cmpen), .code(code), .vin(vin), .vref(vref),
                    .out(out), .dec(dec), .bias_ok(bias_ok));

  task automatic period();
    #0.5   phi1 = 1'b1;
    #200.0 phi1 = 1'b0;
    #25.0  phi2 = 1'b1;
    #150.0 phi2 = 1'b0;
    #24.5;
  endtask

  initial begin : wakes
    real t_rel;
    int n;
    for (int w = 0; w < WAKES; w++) begin
      // pd rises 1 ns into a period (gs_cal resets on its edge) and falls
      // 99 ns later; the phases run on through it
      #1 pd = 1'b1;
      #99 pd = 1'b0;
      t_rel = $realtime;
      #300;
      n = 0;
      while (!ready && n < 60) begin period(); n++; end
      if (!ready) begin
        $display("model_cal_tb: wake %0d: no ready within 60 periods", w);
        $fatal(1, "model_cal_tb: calibration did not finish");
      end
      if (WAKES == 1) begin
        $display("model_code = %0d", code);
        $display("model_t_ready_us = %.4f", ($realtime - t_rel) / 1000.0);
      end
      $display("wake %0d code %0d", w, code);
    end
    $finish;
  end

  // each decision as the search reads it (one wake only)
  always @(negedge phi2) if (WAKES == 1 && cmpen) $display("trial code %b dec %b", code, dec);
endmodule
