// cpl_xor2_1: functional model of the CPL XOR2, X = A ^ B, X_N its complement
// x while a pair is illegal (A == A_N or B == B_N): the pass network then
// drives its nodes from both rails or none
`timescale 1ns / 1ps
`celldefine
module cpl_xor2_1 (A, A_N, B, B_N, X, X_N);
  input A, A_N, B, B_N;
  output X, X_N;
  wire legal = (A ^ A_N) & (B ^ B_N);
  assign X = (legal === 1'b1) ? (A & B_N | A_N & B) : 1'bx;
  assign X_N = (legal === 1'b1) ? (A & B | A_N & B_N) : 1'bx;
endmodule
`endcelldefine
