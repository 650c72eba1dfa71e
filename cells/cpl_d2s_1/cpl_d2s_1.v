// cpl_d2s_1: functional model of the dual-rail receiver, Y = A
// x while the pair is illegal (A == A_N): the latch then has both pull-downs on or none
`timescale 1ns / 1ps
`celldefine
module cpl_d2s_1 (A, A_N, Y);
  input A, A_N;
  output Y;
  wire legal = A ^ A_N;
  assign Y = (legal === 1'b1) ? A : 1'bx;
endmodule
`endcelldefine
