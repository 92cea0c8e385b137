// gs_cal: calibration sequencer of the grus-settle stage.
//
// At every wake it trims the OTA's nulling resistor Rz (gs_rztrim code) by a
// binary search on the stage's own step response: minimum-settling-time (MST)
// compensation found on chip rather than set once at a safe phase margin.
// Each bit is decided by several comparator decisions, counted: one code
// moves t - h by ~0.125 mV, while one decision errs by more (the OTA's noise
// on t - h, ~0.65 mV rms per decision, and gs_comp's offset), so one
// decision alone does not resolve a code.
//
// Timing: clk is phi2; everything advances once a period, at the falling edge
// of phi2 (the end of the amplification phase), so that every output is
// steady through the gap and phi1 before the next phi2.
//
//   pd = 1 (at any moment): reset, asynchronous. code = 1000b, cal = hold =
//                           track = cmpen = ready = 0.
//   After pd falls:         cal = 1 and NB periods of wait for the bias and
//                           the OTA to start (NB = 10 = 4.0 us at 2.5 MS/s;
//                           gs_bias starts within 2.93 us at ss_cold and
//                           3.31 us at the slow hot crossing, g7 settles
//                           after it; the wait's first period is the one pd
//                           falls in, so the first compare period's phi1
//                           comes 3.6-4.0 us after pd falls).
//   Then, for bit i = 3 .. 0, with the trial code (result so far, bit i set):
//     ND_i compare periods (ND3, ND2, ND1, ND0), each with hold = track =
//     cmpen = 1: Ct tracks out until the strobe, Ch until phi2e's fall, and
//     gs_comp fires after phi2e, t against h, one decision a period, read
//     here at phi2's fall. dec = 1 (t > h: overshoot) counts for keeping
//     bit i (more damping). After the ND_i-th decision bit i is kept when
//     2 x ones >= ND_i, cleared otherwise: a tie (an even ND_i) keeps it,
//     since the cost is one-sided (a code below the fastest costs ~30 % of
//     settling time, one above ~3 %). With odd counts there is no tie.
//   Then ready = 1 and cal = hold = track = cmpen = 0; the code holds until
//   pd.
// Counts: the signal is least in the last bits (the search is then closest
// to the fastest code, where a code moves t - h least against the noise), so
// they get the most decisions: ND3 = 3, ND2 = ND1 = ND0 = 5 by default.
//
// Wake: NB + ND3 + ND2 + ND1 + ND0 periods of calibration (10 + 18 = 28 with
// the defaults, 11.2 us at 2.5 MS/s), then the first sample in the next
// period: pd's fall to the first sample settled ~11.3 us (the wake bench's
// t_wake_us). Budget: 20 us is 50 periods; aim at most 12 us (30 periods
// from pd's fall to the end of the first sample).
`timescale 1ns/1ps

module gs_cal #(
  parameter int NB  = 10,          // wait periods after pd release (1..31)
  parameter int ND3 = 3,           // decisions for bit 3 (1..15; odd: no tie)
  parameter int ND2 = 5,           // decisions for bit 2
  parameter int ND1 = 5,           // decisions for bit 1
  parameter int ND0 = 5            // decisions for bit 0
) (
  input  logic       clk,          // phi2
  input  logic       pd,           // power-down, active high, asynchronous
  input  logic       dec,          // comparator: 1 = t above h (overshoot)
  output logic       cal,          // stage in its calibration configuration
  output logic       hold,         // Ch tracks out until phi2e's fall
  output logic       track,        // Ct tracks out until the strobe
  output logic       cmpen,        // strobe and comparator enabled
  output logic [3:0] code,         // Rz trim code (up = more damping)
  output logic       ready         // calibration done
);

  // the counters' widths hold these ranges
  if (NB < 1 || NB > 31) begin : g_nb_range
    $error("gs_cal: NB = %0d is outside 1..31", NB);
  end
  if (ND3 < 1 || ND3 > 15 || ND2 < 1 || ND2 > 15 ||
      ND1 < 1 || ND1 > 15 || ND0 < 1 || ND0 > 15) begin : g_nd_range
    $error("gs_cal: a decision count is outside 1..15");
  end

  typedef enum logic [1:0] {S_WAIT, S_CMP, S_DONE} state_t;

  state_t     state;
  logic [4:0] cnt;                 // wait-period counter
  logic [1:0] bitn;                // bit under trial
  logic [3:0] n;                   // decisions taken for this bit
  logic [3:0] ones;                // of them, overshoots (dec = 1)

  // this bit's number of decisions
  logic [3:0] nd;
  always_comb begin
    case (bitn)
      2'd3:    nd = 4'(ND3);
      2'd2:    nd = 4'(ND2);
      2'd1:    nd = 4'(ND1);
      default: nd = 4'(ND0);
    endcase
  end

  // with this period's decision: the count, and whether it keeps the bit.
  // dec comes late (gs_comp fires after phi2e's fall, some 6 ns before phi2
  // falls; flow/constraint.sdc), so both outcomes are formed from the
  // registers and dec only selects between them.
  logic [3:0] ones_inc, ones_now;
  logic       keep0, keep1, keep;
  assign ones_inc = ones + 4'd1;
  assign keep0    = {ones, 1'b0}     >= {1'b0, nd};   // 2 x ones >= ND, dec = 0
  assign keep1    = {ones_inc, 1'b0} >= {1'b0, nd};   // the same, dec = 1
  assign ones_now = dec ? ones_inc : ones;
  assign keep     = dec ? keep1 : keep0;

  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      state <= S_WAIT;
      cnt   <= '0;
      bitn  <= 2'd3;
      n     <= '0;
      ones  <= '0;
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
          if (cnt == 5'(NB - 1)) begin
            state <= S_CMP;
            bitn  <= 2'd3;
            n     <= '0;
            ones  <= '0;
            code  <= 4'b1000;
            hold  <= 1'b1;
            track <= 1'b1;
            cmpen <= 1'b1;
          end else begin
            cnt <= cnt + 5'd1;
          end
        end
        S_CMP: begin
          if (n + 4'd1 == nd) begin                // the bit's last decision
            n    <= '0;
            ones <= '0;
            if (!keep) code[bitn] <= 1'b0;        // undershoot: less damping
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
          end else begin
            n    <= n + 4'd1;
            ones <= ones_now;
          end
        end
        default: ;                                // S_DONE: hold the code
      endcase
    end
  end

endmodule
