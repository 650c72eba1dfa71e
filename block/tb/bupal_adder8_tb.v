// bupal_adder8_tb: the block against its arithmetic, {co, s} = a + b + ci and the signed
// overflow from the operands' and the sum's sign bits; fixed vectors, then N seeded random ones
`timescale 1ns / 1ps
module bupal_adder8_tb;
  parameter integer N = 2000;
  parameter integer SEED = 20260611;
  parameter real T = 10.0;
  localparam integer NFIX = 28;
  localparam integer SHOW = 8;

  reg clk = 1'b0, rst_n = 1'b0, ci = 1'b0;
  reg [7:0] a = 8'd0, b = 8'd0;
  wire [7:0] s;
  wire co, ovf;

  bupal_adder8 dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .ci(ci), .s(s), .co(co), .ovf(ovf));

  always #(T / 2) clk = !clk;

  // fixed operand pairs, each with ci 0 and 1: zeros, all ones, carry through every bit,
  // overflow both ways, no overflow at the signed limits
  reg [15:0] pairs [0:NFIX / 2 - 1];
  initial begin
    pairs[0] = {8'h00, 8'h00};   pairs[1] = {8'hff, 8'hff};   pairs[2] = {8'hff, 8'h00};
    pairs[3] = {8'h00, 8'hff};   pairs[4] = {8'h55, 8'haa};   pairs[5] = {8'haa, 8'h55};
    pairs[6] = {8'hff, 8'h01};   pairs[7] = {8'h7f, 8'h01};   pairs[8] = {8'h7f, 8'h7f};
    pairs[9] = {8'h7f, 8'h00};   pairs[10] = {8'h80, 8'h80};  pairs[11] = {8'h80, 8'hff};
    pairs[12] = {8'h80, 8'h00};  pairs[13] = {8'h7f, 8'h80};
  end

  // the model: operands only, never the block's wiring
  function [9:0] model(input [7:0] x, input [7:0] y, input c);
    reg [8:0] sum;
    reg v;
    begin
      sum = x + y + c;
      v = (x[7] & y[7] & ~sum[7]) | (~x[7] & ~y[7] & sum[7]);
      model = {sum[8], sum[7:0], v};
    end
  endfunction

  // expected outputs two rising edges after the inputs: input register, output register
  reg [9:0] exp1, exp2;
  reg [16:0] in1, in2;
  reg armed1, armed2;
  integer checked = 0, mism = 0, xs = 0, seed, k;

  task check;
    begin
      if (armed2) begin
        checked = checked + 1;
        if (^{co, s, ovf} === 1'bx) begin
          xs = xs + 1;
          if (xs + mism <= SHOW)
            $display("x: a=%h b=%h ci=%b -> co=%b s=%b ovf=%b", in2[16:9], in2[8:1], in2[0], co, s, ovf);
        end else if ({co, s, ovf} !== exp2) begin
          mism = mism + 1;
          if (xs + mism <= SHOW)
            $display("mismatch: a=%h b=%h ci=%b -> co=%b s=%h ovf=%b, expected co=%b s=%h ovf=%b",
                     in2[16:9], in2[8:1], in2[0], co, s, ovf, exp2[9], exp2[8:1], exp2[0]);
        end
      end
    end
  endtask

  // one cycle: inputs set at the falling edge, outputs sampled just before the next one
  task cycle(input [7:0] x, input [7:0] y, input c);
    begin
      @(negedge clk);
      check;
      a = x; b = y; ci = c;
      @(posedge clk);
      exp2 = exp1; in2 = in1; armed2 = armed1;
      exp1 = model(x, y, c); in1 = {x, y, c}; armed1 = 1'b1;
    end
  endtask

  initial begin
    armed1 = 1'b0; armed2 = 1'b0;
    seed = SEED;
    // reset over two edges, released between edges
    repeat (2) @(posedge clk);
    #(T / 4) rst_n = 1'b1;
    // the input registers hold reset zeros: the output register takes their sum at the first edge
    exp1 = model(8'd0, 8'd0, 1'b0); in1 = 17'd0; armed1 = 1'b1;
    for (k = 0; k < NFIX; k = k + 1)
      cycle(pairs[k / 2][15:8], pairs[k / 2][7:0], k[0]);
    for (k = 0; k < N; k = k + 1)
      cycle($random(seed), $random(seed), $random(seed));
    // flush the two register stages
    repeat (2) cycle(8'd0, 8'd0, 1'b0);
    @(negedge clk);
    check;
    if (checked == 0 || mism != 0 || xs != 0) begin
      $display("FAIL bupal_adder8 function: %0d vectors checked, %0d mismatches, %0d with x (seed %0d)",
               checked, mism, xs, SEED);
      $fatal(1, "bupal_adder8 function test failed");
    end
    $display("PASS bupal_adder8 function: %0d vectors checked, 0 mismatches, 0 with x (seed %0d)",
             checked, SEED);
    $finish;
  end
endmodule
