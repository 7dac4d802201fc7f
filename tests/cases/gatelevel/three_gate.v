/* q -> nand3 -> nor2 -> inv -> D of _1_, sensitised by b = c = 1 and d = 0; q -> inv -> D of _6_ is short */

module three_gate(clk, b, c, d, out);
  input clk;
  wire clk;
  input b;
  wire b;
  input c;
  wire c;
  input d;
  wire d;
  output out;
  wire out;
  wire q;
  wire n1;
  wire n2;
  wire y;
  wire z;
  wire held;
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(y),
    .Q(q),
    .RESET_B(1'b1)
  );
  sg13g2_nand3_1 _2_ (
    .A(q),
    .B(b),
    .C(c),
    .Y(n1)
  );
  sg13g2_nor2_2 _3_ (
    .A(n1),
    .B(d),
    .Y(n2)
  );
  sg13g2_inv_8 _4_ (
    .A(n2),
    .Y(y)
  );
  sg13g2_inv_8 _5_ (
    .A(q),
    .Y(z)
  );
  sg13g2_dfrbpq_1 _6_ (
    .CLK(clk),
    .D(z),
    .Q(held),
    .RESET_B(1'b1)
  );
  assign out = held;
endmodule
