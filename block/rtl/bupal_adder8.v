// bupal_adder8: an 8-bit ripple adder of cpl_fa_1 between sg13g2_dfrbpq_1 registers; cpl_s2d_1
// converts every input bit to both rails, cpl_d2s_1 every output back; flag ovf, the signed
// overflow, is the carry into bit 7 XOR the carry out, in one cpl_xor2_1
module bupal_adder8 (clk, rst_n, a, b, ci, s, co, ovf);
  input clk, rst_n, ci;
  input [7:0] a, b;
  output [7:0] s;
  output co, ovf;
  wire [7:0] ar, br, ad, adn, bd, bdn, sd, sdn, sr;
  wire [8:0] c, cn;
  wire cir, ov, ovn, cor, ovr;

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

  // single to dual rail
  cpl_s2d_1 sa0 (.A(ar[0]), .Y(ad[0]), .Y_N(adn[0]));
  cpl_s2d_1 sa1 (.A(ar[1]), .Y(ad[1]), .Y_N(adn[1]));
  cpl_s2d_1 sa2 (.A(ar[2]), .Y(ad[2]), .Y_N(adn[2]));
  cpl_s2d_1 sa3 (.A(ar[3]), .Y(ad[3]), .Y_N(adn[3]));
  cpl_s2d_1 sa4 (.A(ar[4]), .Y(ad[4]), .Y_N(adn[4]));
  cpl_s2d_1 sa5 (.A(ar[5]), .Y(ad[5]), .Y_N(adn[5]));
  cpl_s2d_1 sa6 (.A(ar[6]), .Y(ad[6]), .Y_N(adn[6]));
  cpl_s2d_1 sa7 (.A(ar[7]), .Y(ad[7]), .Y_N(adn[7]));
  cpl_s2d_1 sb0 (.A(br[0]), .Y(bd[0]), .Y_N(bdn[0]));
  cpl_s2d_1 sb1 (.A(br[1]), .Y(bd[1]), .Y_N(bdn[1]));
  cpl_s2d_1 sb2 (.A(br[2]), .Y(bd[2]), .Y_N(bdn[2]));
  cpl_s2d_1 sb3 (.A(br[3]), .Y(bd[3]), .Y_N(bdn[3]));
  cpl_s2d_1 sb4 (.A(br[4]), .Y(bd[4]), .Y_N(bdn[4]));
  cpl_s2d_1 sb5 (.A(br[5]), .Y(bd[5]), .Y_N(bdn[5]));
  cpl_s2d_1 sb6 (.A(br[6]), .Y(bd[6]), .Y_N(bdn[6]));
  cpl_s2d_1 sb7 (.A(br[7]), .Y(bd[7]), .Y_N(bdn[7]));
  cpl_s2d_1 sci (.A(cir), .Y(c[0]), .Y_N(cn[0]));

  // ripple carry
  cpl_fa_1 fa0 (.A(ad[0]), .A_N(adn[0]), .B(bd[0]), .B_N(bdn[0]), .CI(c[0]), .CI_N(cn[0]), .S(sd[0]), .S_N(sdn[0]), .CO(c[1]), .CO_N(cn[1]));
  cpl_fa_1 fa1 (.A(ad[1]), .A_N(adn[1]), .B(bd[1]), .B_N(bdn[1]), .CI(c[1]), .CI_N(cn[1]), .S(sd[1]), .S_N(sdn[1]), .CO(c[2]), .CO_N(cn[2]));
  cpl_fa_1 fa2 (.A(ad[2]), .A_N(adn[2]), .B(bd[2]), .B_N(bdn[2]), .CI(c[2]), .CI_N(cn[2]), .S(sd[2]), .S_N(sdn[2]), .CO(c[3]), .CO_N(cn[3]));
  cpl_fa_1 fa3 (.A(ad[3]), .A_N(adn[3]), .B(bd[3]), .B_N(bdn[3]), .CI(c[3]), .CI_N(cn[3]), .S(sd[3]), .S_N(sdn[3]), .CO(c[4]), .CO_N(cn[4]));
  cpl_fa_1 fa4 (.A(ad[4]), .A_N(adn[4]), .B(bd[4]), .B_N(bdn[4]), .CI(c[4]), .CI_N(cn[4]), .S(sd[4]), .S_N(sdn[4]), .CO(c[5]), .CO_N(cn[5]));
  cpl_fa_1 fa5 (.A(ad[5]), .A_N(adn[5]), .B(bd[5]), .B_N(bdn[5]), .CI(c[5]), .CI_N(cn[5]), .S(sd[5]), .S_N(sdn[5]), .CO(c[6]), .CO_N(cn[6]));
  cpl_fa_1 fa6 (.A(ad[6]), .A_N(adn[6]), .B(bd[6]), .B_N(bdn[6]), .CI(c[6]), .CI_N(cn[6]), .S(sd[6]), .S_N(sdn[6]), .CO(c[7]), .CO_N(cn[7]));
  cpl_fa_1 fa7 (.A(ad[7]), .A_N(adn[7]), .B(bd[7]), .B_N(bdn[7]), .CI(c[7]), .CI_N(cn[7]), .S(sd[7]), .S_N(sdn[7]), .CO(c[8]), .CO_N(cn[8]));

  // signed overflow: carry into bit 7 XOR carry out
  cpl_xor2_1 fx (.A(c[7]), .A_N(cn[7]), .B(c[8]), .B_N(cn[8]), .X(ov), .X_N(ovn));

  // dual to single rail
  cpl_d2s_1 ds0 (.A(sd[0]), .A_N(sdn[0]), .Y(sr[0]));
  cpl_d2s_1 ds1 (.A(sd[1]), .A_N(sdn[1]), .Y(sr[1]));
  cpl_d2s_1 ds2 (.A(sd[2]), .A_N(sdn[2]), .Y(sr[2]));
  cpl_d2s_1 ds3 (.A(sd[3]), .A_N(sdn[3]), .Y(sr[3]));
  cpl_d2s_1 ds4 (.A(sd[4]), .A_N(sdn[4]), .Y(sr[4]));
  cpl_d2s_1 ds5 (.A(sd[5]), .A_N(sdn[5]), .Y(sr[5]));
  cpl_d2s_1 ds6 (.A(sd[6]), .A_N(sdn[6]), .Y(sr[6]));
  cpl_d2s_1 ds7 (.A(sd[7]), .A_N(sdn[7]), .Y(sr[7]));
  cpl_d2s_1 dco (.A(c[8]), .A_N(cn[8]), .Y(cor));
  cpl_d2s_1 dov (.A(ov), .A_N(ovn), .Y(ovr));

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
