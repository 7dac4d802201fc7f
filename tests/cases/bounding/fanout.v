// A launch flop into a three-gate path to a capture flop. The path nets also feed a nand3_1,
// an a21oi_1 and a flop D, and the last path gate takes an earlier path net on its side pin.
module fanout(clk, y);
  input clk;
  wire clk;
  output y;
  wire y;
  wire a;
  wire b;
  wire c;
  wire l1;
  wire l2;
  wire q0;
  wire q1;
  wire q2;
  wire q3;
  sg13g2_inv_8 i1 (
    .A(q0),
    .Y(a)
  );
  sg13g2_nand3_1 i2 (
    .A(a),
    .B(q1),
    .C(1'b1),
    .Y(b)
  );
  sg13g2_nor2_2 i3 (
    .A(b),
    .B(a),
    .Y(c)
  );
  sg13g2_nand3_1 i4 (
    .A(a),
    .B(q1),
    .C(q2),
    .Y(l1)
  );
  sg13g2_a21oi_1 i5 (
    .A1(q2),
    .A2(b),
    .B1(q1),
    .Y(l2)
  );
  sg13g2_o21ai_1 i6 (
    .A1(l1),
    .A2(l2),
    .B1(q2),
    .Y(y)
  );
  sg13g2_dfrbpq_1 f0 (
    .CLK(clk),
    .D(y),
    .Q(q0),
    .RESET_B(1'b1)
  );
  sg13g2_dfrbpq_1 f1 (
    .CLK(clk),
    .D(c),
    .Q(q1),
    .RESET_B(1'b1)
  );
  sg13g2_dfrbpq_1 f2 (
    .CLK(clk),
    .D(a),
    .Q(q2),
    .RESET_B(1'b1)
  );
  sg13g2_dfrbpq_1 f3 (
    .CLK(clk),
    .D(c),
    .Q(q3),
    .RESET_B(1'b1)
  );
endmodule
