// gs_cal: calibration sequencer of the grus-settle stage.
//
// At every wake it trims the OTA's nulling resistor Rz (gs_rztrim code) by a
// binary search on the stage's own step response: minimum-settling-time (MST)
// compensation found on chip rather than set once at a safe phase margin.
//
// Timing: clk is phi2; everything advances once a period, at the falling edge
// of phi2 (the end of the amplification phase), so that every output is
// steady through the gap and phi1 before the next phi2.
//
//   pd = 1 (at any moment): reset. code = 1000b, cal = 0, all strobes off.
//   After pd falls:         cal = 1 and NB periods of wait for the bias and
//                           the OTA to start (NB = 13 = 5.2 us at 2.5 MS/s,
//                           above the 5 us start-up row).
//   Then, for bit i = 3 .. 0, with the trial code (result so far, bit i set):
//     hold period:    hold = 1: Ch tracks out through phi2 and opens at its
//                     end, holding the settled value of the calibration step;
//     compare period: track = 1, cmpen = 1: Ct tracks out and opens at the
//                     strobe; the comparator fires 2 ns later, t against h.
//                     dec = 1 (t > h: overshoot) keeps bit i (more damping),
//                     dec = 0 (undershoot) clears it.
//   Then ready = 1 and cal = 0; the code holds until pd.
// Wake = NB + 8 periods of calibration, then the first sample.
`timescale 1ns/1ps

module gs_cal #(
  parameter int NB = 13            // wait periods after pd release
) (
  input  logic       clk,          // phi2
  input  logic       pd,           // power-down, active high, asynchronous
  input  logic       dec,          // comparator: 1 = t above h (overshoot)
  output logic       cal,          // stage in its calibration configuration
  output logic       hold,         // Ch tracks out during phi2
  output logic       track,        // Ct tracks out until the strobe
  output logic       cmpen,        // strobe and comparator enabled
  output logic [3:0] code,         // Rz trim code (up = more damping)
  output logic       ready         // calibration done
);

  typedef enum logic [1:0] {S_WAIT, S_CMP, S_DONE} state_t;

  state_t     state;
  logic [3:0] cnt;                 // wait-period counter
  logic [1:0] bitn;                // bit under trial

  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      state <= S_WAIT;
      cnt   <= '0;
      bitn  <= 2'd3;
      code  <= 4'b1000;
      cal   <= 1'b0;
      hold  <= 1'b0;
      track <= 1'b0;
      cmpen <= 1'b0;
      ready <= 1'b0;
    end else begin
      case (state)
        S_WAIT: begin
          cal <= 1'b1;
          if (cnt == 4'(NB - 1)) begin
            state <= S_CMP;
            bitn  <= 2'd3;
            code  <= 4'b1000;
            hold  <= 1'b1;
            track <= 1'b1;
            cmpen <= 1'b1;
          end else begin
            cnt <= cnt + 4'd1;
          end
        end
        S_CMP: begin
          if (!dec) code[bitn] <= 1'b0;       // undershoot: less damping
          if (bitn == 2'd0) begin
            state <= S_DONE;
            cal   <= 1'b0;
            ready <= 1'b1;
            hold  <= 1'b0;
            track <= 1'b0;
            cmpen <= 1'b0;
          end else begin
            bitn  <= bitn - 2'd1;
            code[bitn - 2'd1] <= 1'b1;          // next trial bit
          end
        end
        default: ;                              // S_DONE: hold the code
      endcase
    end
  end

endmodule
