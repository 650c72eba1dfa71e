// two register-to-register paths: two buffers (400 ps) declared before one buffer (300 ps)
module hand (clk, d, q);
  input clk, d;
  output q;
  wire q1, n1, n2, q3, n3, q4;
  hdff r1 (.CLK(clk), .D(d), .Q(q1));
  hbuf b1 (.A(q1), .X(n1));
  hbuf b2 (.A(n1), .X(n2));
  hdff r2 (.CLK(clk), .D(n2), .Q(q));
  hdff r3 (.CLK(clk), .D(d), .Q(q3));
  hbuf b3 (.A(q3), .X(n3));
  hdff r4 (.CLK(clk), .D(n3), .Q(q4));
endmodule
