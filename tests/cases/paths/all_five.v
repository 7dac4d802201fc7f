// nand3_1 A, nor2_2 A, a21oi_1 A1, o21ai_1 A1 and mux2_1 A0 with S low
module all_five (in, out);
  input in;
  output out;
  wire n0, n1, n2, n3, n4, y;

  sg13g2_inv_8 drive (.A(in), .Y(n0));
  sg13g2_nand3_1 stage1 (.A(n0), .B(1'b1), .C(1'b1), .Y(n1));
  sg13g2_nor2_2 stage2 (.A(n1), .B(1'b0), .Y(n2));
  sg13g2_a21oi_1 stage3 (.A1(n2), .A2(1'b1), .B1(1'b0), .Y(n3));
  sg13g2_o21ai_1 stage4 (.A1(n3), .A2(1'b0), .B1(1'b1), .Y(n4));
  sg13g2_mux2_1 stage5 (.A0(n4), .A1(1'b0), .S(1'b0), .X(out));
  sg13g2_inv_8 load (.A(out), .Y(y));
endmodule
