// activity_tb: random operands for power; every data input flips with probability P a clock
// period, reset held high after the first cycles; the VCD starts after reset.
//   iverilog -g2012 -DTOP=kit_adder8 ...; vvp ... +vcd=FILE
`timescale 1ns / 1ps
module activity_tb;
  parameter integer N = 4000;
  parameter integer SEED = 20261220;
  parameter integer P_PERMILLE = 200;
  parameter real T = 4.0;

  reg clk = 1'b0, rst_n = 1'b0;
  reg [16:0] in = 17'd0;
  wire [7:0] s;
  wire co, ovf;
  reg [1023:0] vcd;
  integer seed = SEED, k, i, flips = 0;

  `TOP dut (.clk(clk), .rst_n(rst_n), .a(in[7:0]), .b(in[15:8]), .ci(in[16]), .s(s), .co(co),
    .ovf(ovf));

  always #(T / 2) clk = !clk;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("activity_tb: +vcd=FILE missing");
      $fatal(1);
    end
    @(negedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    for (k = 0; k < N; k = k + 1) begin
      for (i = 0; i < 17; i = i + 1)
        if ({$random(seed)} % 1000 < P_PERMILLE) begin
          in[i] = !in[i];
          flips = flips + 1;
        end
      @(negedge clk);
    end
    // x after reset would leave the power figure without activity on those nets
    if (^{s, co, ovf} === 1'bx) begin
      $display("activity_tb: x on an output");
      $fatal(1);
    end
    $display("activity_tb: %0d periods, %0d input flips, %0.4f a bit a period", N, flips,
      flips / (17.0 * N));
    $finish;
  end
endmodule
