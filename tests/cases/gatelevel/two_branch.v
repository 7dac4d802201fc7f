/* q reaches the nand3 _5_ through the inverter _2_ and through the buffer and inverter _3_, _4_ */

module two_branch(clk, en, out);
  input clk;
  wire clk;
  input en;
  wire en;
  output out;
  wire out;
  wire q;
  wire p;
  wire m1;
  wire m;
  wire y;
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(y),
    .Q(q),
    .RESET_B(1'b1)
  );
  sg13g2_inv_8 _2_ (
    .A(q),
    .Y(p)
  );
  sg13g2_buf_1 _3_ (
    .A(q),
    .X(m1)
  );
  sg13g2_inv_8 _4_ (
    .A(m1),
    .Y(m)
  );
  sg13g2_nand3_1 _5_ (
    .A(p),
    .B(m),
    .C(en),
    .Y(y)
  );
  assign out = y;
endmodule
