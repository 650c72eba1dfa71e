// cpl_ha_1: S = A ^ B, CO = A & B, each with its complement; every output is x
// while an input pair is illegal (A == A_N or B == B_N)
`timescale 1ns / 1ps
`celldefine
module cpl_ha_1 (A, A_N, B, B_N, S, S_N, CO, CO_N);
  input A, A_N, B, B_N;
  output S, S_N, CO, CO_N;
  wire legal = (A ^ A_N) & (B ^ B_N);
  wire s = A ^ B;
  wire co = A & B;
  assign S = (legal === 1'b1) ? s : 1'bx;
  assign S_N = (legal === 1'b1) ? !s : 1'bx;
  assign CO = (legal === 1'b1) ? co : 1'bx;
  assign CO_N = (legal === 1'b1) ? !co : 1'bx;
endmodule
`endcelldefine
