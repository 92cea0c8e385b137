// Settle driver of the model bench (benches/model.py): gs_stage_model at
// each fixed code 0-15 (16 instances side by side), with the wake bench's
// 0.5 V step and phases as benches/sweep.cir gives them to the transistor
// stage: period 400 ns, phi1 0.5-200.5 ns and phi2 225.5-375.5 ns of each
// (the 50 % points of sweep.cir's edges), vin = vref + 0.25 V; NP = 3
// periods, then one whose phi2 lasts 2 us (its end gives the final value).
// pd falls at 0 and the periods start at T0 = 10 us, long after bias_ok.
// Prints, per code, out every 0.1 ns over the last short period's phi2
// ("w CODE T_NS OUT_V", T from T0) and out where the long phi2 falls
// ("final CODE OUT_V"). model.py measures them as the sweep bench does.
`timescale 1ns/1ps

module model_settle_tb;
  localparam real T0 = 10000.0, PER = 400.0;
  localparam int  NP = 3;
  logic pd = 1'b1, phi1 = 1'b0, phi2 = 1'b0;
  real vref = 0.6, vin = 0.85;
  real out [16];
  logic dec [16], bok [16];

  for (genvar c = 0; c < 16; c++) begin : m
    real o;
    gs_stage_model u (.pd(pd), .phi1(phi1), .phi2(phi2), .cal(1'b0), .hold(1'b0),
                      .track(1'b0), .cmpen(1'b0), .code(4'(c)), .vin(vin), .vref(vref),
                      .out(o), .dec(dec[c]), .bias_ok(bok[c]));
    always @(o) out[c] = o;
  end

  initial begin
    #1 pd = 1'b0;
    #(T0 - 1.0);
    for (int k = 0; k <= NP; k++) begin
      #0.5   phi1 = 1'b1;
      #200.0 phi1 = 1'b0;
      #25.0  phi2 = 1'b1;
      if (k < NP) begin
        #150.0 phi2 = 1'b0;
        #24.5;
      end else begin
        #2000.0;
        for (int c = 0; c < 16; c++) $display("final %0d %.9f", c, out[c]);
        phi2 = 1'b0;
      end
    end
    #10 $finish;
  end

  // the last short period's phi2, sampled
  initial begin
    #(T0 + (NP - 1) * PER + 220.0);
    repeat (1600) begin
      for (int c = 0; c < 16; c++)
        $display("w %0d %.3f %.9f", c, $realtime - T0, out[c]);
      #0.1;
    end
  end
endmodule
