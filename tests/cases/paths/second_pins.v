// nor2_2 B, o21ai_1 A2, mux2_1 A1 with S high, a21oi_1 A2 and nand3_1 C
module second_pins (in, out);
  input in;
  output out;
  wire n0, n1, n2, n3, n4, y;

  sg13g2_inv_8 drive (.A(in), .Y(n0));
  sg13g2_nor2_2 stage1 (.A(1'b0), .B(n0), .Y(n1));
  sg13g2_o21ai_1 stage2 (.A1(1'b0), .A2(n1), .B1(1'b1), .Y(n2));
  sg13g2_mux2_1 stage3 (.A0(1'b1), .A1(n2), .S(1'b1), .X(n3));
  sg13g2_a21oi_1 stage4 (.A1(1'b1), .A2(n3), .B1(1'b0), .Y(n4));
  sg13g2_nand3_1 stage5 (.A(1'b1), .B(1'b1), .C(n4), .Y(out));
  sg13g2_inv_8 load (.A(out), .Y(y));
endmodule
