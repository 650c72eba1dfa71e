// kit_adder8: bupal_adder8's function with the adder left to Yosys and the kit's cells; the same
// sg13g2_dfrbpq_1 registers, instantiated by name
module kit_adder8 (clk, rst_n, a, b, ci, s, co, ovf);
  input clk, rst_n, ci;
  input [7:0] a, b;
  output [7:0] s;
  output co, ovf;
  wire [7:0] ar, br, sr;
  wire cir, cor, ovr, c7;

  // input registers
  sg13g2_dfrbpq_1 ra0 (.CLK(clk), .RESET_B(rst_n), .D(a[0]), .Q(ar[0]));
  sg13g2_dfrbpq_1 ra1 (.CLK(clk), .RESET_B(rst_n), .D(a[1]), .Q(ar[1]));
  sg13g2_dfrbpq_1 ra2 (.CLK(clk), .RESET_B(rst_n), .D(a[2]), .Q(ar[2]));
  sg13g2_dfrbpq_1 ra3 (.CLK(clk), .RESET_B(rst_n), .D(a[3]), .Q(ar[3]));
  sg13g2_dfrbpq_1 ra4 (.CLK(clk), .RESET_B(rst_n), .D(a[4]), .Q(ar[4]));
  sg13g2_dfrbpq_1 ra5 (.CLK(clk), .RESET_B(rst_n), .D(a[5]), .Q(ar[5]));
  sg13g2_dfrbpq_1 ra6 (.CLK(clk), .RESET_B(rst_n), .D(a[6]), .Q(ar[6]));
  sg13g2_dfrbpq_1 ra7 (.CLK(clk), .RESET_B(rst_n), .D(a[7]), .Q(ar[7]));
  sg13g2_dfrbpq_1 rb0 (.CLK(clk), .RESET_B(rst_n), .D(b[0]), .Q(br[0]));
  sg13g2_dfrbpq_1 rb1 (.CLK(clk), .RESET_B(rst_n), .D(b[1]), .Q(br[1]));
  sg13g2_dfrbpq_1 rb2 (.CLK(clk), .RESET_B(rst_n), .D(b[2]), .Q(br[2]));
  sg13g2_dfrbpq_1 rb3 (.CLK(clk), .RESET_B(rst_n), .D(b[3]), .Q(br[3]));
  sg13g2_dfrbpq_1 rb4 (.CLK(clk), .RESET_B(rst_n), .D(b[4]), .Q(br[4]));
  sg13g2_dfrbpq_1 rb5 (.CLK(clk), .RESET_B(rst_n), .D(b[5]), .Q(br[5]));
  sg13g2_dfrbpq_1 rb6 (.CLK(clk), .RESET_B(rst_n), .D(b[6]), .Q(br[6]));
  sg13g2_dfrbpq_1 rb7 (.CLK(clk), .RESET_B(rst_n), .D(b[7]), .Q(br[7]));
  sg13g2_dfrbpq_1 rci (.CLK(clk), .RESET_B(rst_n), .D(ci), .Q(cir));

  // the adder
  assign {cor, sr} = ar + br + cir;

  // signed overflow: carry into bit 7 XOR carry out
  assign c7 = ar[7] ^ br[7] ^ sr[7];
  assign ovr = c7 ^ cor;

  // output registers
  sg13g2_dfrbpq_1 rs0 (.CLK(clk), .RESET_B(rst_n), .D(sr[0]), .Q(s[0]));
  sg13g2_dfrbpq_1 rs1 (.CLK(clk), .RESET_B(rst_n), .D(sr[1]), .Q(s[1]));
  sg13g2_dfrbpq_1 rs2 (.CLK(clk), .RESET_B(rst_n), .D(sr[2]), .Q(s[2]));
  sg13g2_dfrbpq_1 rs3 (.CLK(clk), .RESET_B(rst_n), .D(sr[3]), .Q(s[3]));
  sg13g2_dfrbpq_1 rs4 (.CLK(clk), .RESET_B(rst_n), .D(sr[4]), .Q(s[4]));
  sg13g2_dfrbpq_1 rs5 (.CLK(clk), .RESET_B(rst_n), .D(sr[5]), .Q(s[5]));
  sg13g2_dfrbpq_1 rs6 (.CLK(clk), .RESET_B(rst_n), .D(sr[6]), .Q(s[6]));
  sg13g2_dfrbpq_1 rs7 (.CLK(clk), .RESET_B(rst_n), .D(sr[7]), .Q(s[7]));
  sg13g2_dfrbpq_1 rco (.CLK(clk), .RESET_B(rst_n), .D(cor), .Q(co));
  sg13g2_dfrbpq_1 rov (.CLK(clk), .RESET_B(rst_n), .D(ovr), .Q(ovf));
endmodule
