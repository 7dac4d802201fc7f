// a21oi_1 B1, mux2_1 S, o21ai_1 B1 and nand3_1 B
module b1_select (in, out);
  input in;
  output out;
  wire n0, n1, n2, n3, y;

  sg13g2_inv_8 drive (.A(in), .Y(n0));
  sg13g2_a21oi_1 stage1 (.A1(1'b0), .A2(1'b1), .B1(n0), .Y(n1));
  sg13g2_mux2_1 stage2 (.A0(1'b0), .A1(1'b1), .S(n1), .X(n2));
  sg13g2_o21ai_1 stage3 (.A1(1'b1), .A2(1'b0), .B1(n2), .Y(n3));
  sg13g2_nand3_1 stage4 (.A(1'b1), .B(n3), .C(1'b1), .Y(out));
  sg13g2_inv_8 load (.A(out), .Y(y));
endmodule
