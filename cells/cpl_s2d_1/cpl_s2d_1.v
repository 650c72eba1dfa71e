// cpl_s2d_1: functional model of the single- to dual-rail converter, Y = A, Y_N = !A
`timescale 1ns / 1ps
`celldefine
module cpl_s2d_1 (A, Y, Y_N);
  input A;
  output Y, Y_N;
  assign Y = A;
  assign Y_N = ~A;
endmodule
`endcelldefine
