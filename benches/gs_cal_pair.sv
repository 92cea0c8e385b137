// Bench top for the chained-wake run (benches/wake2.sp): two gs_cal, one for
// each stage of a two-stage chain, in one Icarus run under one d_cosim
// instance. Each stage's gs_cal is clocked by that stage's own phi2; pd is
// shared (the chain wakes as one). Both keep gs_cal's defaults (NB = 10 wait
// periods, 3 + 5 + 5 + 5 compare periods), which the harness's schedule
// (benches/wake_harness.inc) follows: stage 2, clocked by stage 1's phi1,
// is ready one phase after stage 1. Not part of the IP.
`timescale 1ns/1ps

module gs_cal_pair (
  input  logic       clk1,   // stage 1 phi2
  input  logic       clk2,   // stage 2 phi2 (stage 1 phi1)
  input  logic       pd,
  input  logic       dec1,
  input  logic       dec2,
  output logic [8:0] s1,     // cal hold track cmpen code[3:0] ready, stage 1
  output logic [8:0] s2      // the same, stage 2
);
  gs_cal u1 (.clk(clk1), .pd(pd), .dec(dec1), .cal(s1[8]), .hold(s1[7]),
             .track(s1[6]), .cmpen(s1[5]), .code(s1[4:1]), .ready(s1[0]));
  gs_cal u2 (.clk(clk2), .pd(pd), .dec(dec2), .cal(s2[8]), .hold(s2[7]),
             .track(s2[6]), .cmpen(s2[5]), .code(s2[4:1]), .ready(s2[0]));
endmodule
