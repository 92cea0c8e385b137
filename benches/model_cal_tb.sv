// Calibration driver of the model bench (benches/model.py): gs_cal around
// gs_stage_model, as the wake bench puts gs_cal around the transistor
// stage: phi1 and phi2 at 2.5 MS/s (phi1 0.5-200.5 ns, phi2 225.5-375.5 ns
// of each 400 ns period; gs_cal clocks on phi2), vin = vref + 0.25 V,
// pd high from 1 ns (gs_cal resets on its rising edge), released at 100 ns. gs_cal waits its NB periods, runs its binary
// search (a hold and a compare period a bit) and raises ready; the driver
// prints the code then ("model_code = N") and the time from pd's release
// ("model_t_ready_us = T"). No ready inside 40 periods is a failure.
`timescale 1ns/1ps

module model_cal_tb;
  logic pd = 1'b0, phi1 = 1'b0, phi2 = 1'b0;
  logic cal, hold, track, cmpen, ready, dec, bias_ok;
  logic [3:0] code;
  real vref = 0.6, vin = 0.85, out;

  gs_cal ucal (.clk(phi2), .pd(pd), .dec(dec), .cal(cal), .hold(hold), .track(track),
               .cmpen(cmpen), .code(code), .ready(ready));
  gs_stage_model u (.pd(pd), .phi1(phi1), .phi2(phi2), .cal(cal), .hold(hold),
                    .track(track), .cmpen(cmpen), .code(code), .vin(vin), .vref(vref),
                    .out(out), .dec(dec), .bias_ok(bias_ok));

  // pd rises at 1 ns (gs_cal resets on its edge) and falls at 100 ns
  initial begin
    #1 pd = 1'b1;
    #99 pd = 1'b0;
    #300;
    repeat (40) begin
      #0.5   phi1 = 1'b1;
      #200.0 phi1 = 1'b0;
      #25.0  phi2 = 1'b1;
      #150.0 phi2 = 1'b0;
      #24.5;
      if (ready) begin
        $display("model_code = %0d", code);
        $display("model_t_ready_us = %.4f", ($realtime - 100.0) / 1000.0);
        $finish;
      end
    end
    $display("model_cal_tb: no ready within 40 periods");
    $fatal(1, "model_cal_tb: calibration did not finish");
  end

  // each decision as the search reads it
  always @(negedge phi2) if (cmpen) $display("trial code %b dec %b", code, dec);
endmodule
