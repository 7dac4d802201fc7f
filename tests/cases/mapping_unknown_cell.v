/* Hand-made mapped netlist, with a kit cell that our library lacks */

module sample(a, b, c, y);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  sg13g2_xor2_1 _2_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sg13g2_nand3_1 _3_ (
    .A(a),
    .B(b),
    .C(_0_),
    .Y(_1_)
  );
  sg13g2_inv_8 _4_ (
    .A(_1_),
    .Y(y)
  );
endmodule
