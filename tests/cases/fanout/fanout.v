// nine stages whose nets fan out to inv_8 A, mux2_1 S and other pins, each fanout gate
// driving 2 fF, and 30 fF at the timed node
module fanout (in, out);
  input in;
  output out;
  wire n0, n1, f1_0, f1_1, f1_2, f1_3, n2, f2_0, f2_1, f2_2, f2_3, n3, f3_0, f3_1, f3_2,
       f3_3, n4, f4_0, f4_1, f4_2, n5, f5_0, f5_1, f5_2, n6, f6_0, f6_1, f6_2, f6_3, f6_4,
       f6_5, n7, f7_0, f7_1, f7_2, f7_3;

  sg13g2_inv_8 stage0 (.A(in), .Y(n0));
  sg13g2_nor2_2 stage1 (.A(1'b0), .B(n0), .Y(n1));
  sg13g2_nand3_1 fan1_0 (.A(n1), .B(1'b1), .C(1'b1), .Y(f1_0));
  sg13g2_nand3_1 fan1_1 (.A(n1), .B(1'b1), .C(1'b1), .Y(f1_1));
  sg13g2_nand3_1 fan1_2 (.A(n1), .B(1'b1), .C(1'b1), .Y(f1_2));
  sg13g2_nand3_1 fan1_3 (.A(n1), .B(1'b1), .C(1'b1), .Y(f1_3));
  sg13g2_nand3_1 stage2 (.A(1'b1), .B(n1), .C(1'b1), .Y(n2));
  sg13g2_inv_8 fan2_0 (.A(n2), .Y(f2_0));
  sg13g2_inv_8 fan2_1 (.A(n2), .Y(f2_1));
  sg13g2_inv_8 fan2_2 (.A(n2), .Y(f2_2));
  sg13g2_inv_8 fan2_3 (.A(n2), .Y(f2_3));
  sg13g2_o21ai_1 stage3 (.A1(1'b1), .A2(1'b0), .B1(n2), .Y(n3));
  sg13g2_mux2_1 fan3_0 (.A0(1'b0), .A1(1'b1), .S(n3), .X(f3_0));
  sg13g2_mux2_1 fan3_1 (.A0(1'b0), .A1(1'b1), .S(n3), .X(f3_1));
  sg13g2_mux2_1 fan3_2 (.A0(1'b0), .A1(1'b1), .S(n3), .X(f3_2));
  sg13g2_mux2_1 fan3_3 (.A0(1'b0), .A1(1'b1), .S(n3), .X(f3_3));
  sg13g2_a21oi_1 stage4 (.A1(1'b1), .A2(n3), .B1(1'b0), .Y(n4));
  sg13g2_a21oi_1 fan4_0 (.A1(1'b0), .A2(1'b1), .B1(n4), .Y(f4_0));
  sg13g2_a21oi_1 fan4_1 (.A1(1'b0), .A2(1'b1), .B1(n4), .Y(f4_1));
  sg13g2_a21oi_1 fan4_2 (.A1(1'b0), .A2(1'b1), .B1(n4), .Y(f4_2));
  sg13g2_mux2_1 stage5 (.A0(1'b0), .A1(n4), .S(1'b1), .X(n5));
  sg13g2_buf_1 fan5_0 (.A(n5), .X(f5_0));
  sg13g2_buf_1 fan5_1 (.A(n5), .X(f5_1));
  sg13g2_buf_1 fan5_2 (.A(n5), .X(f5_2));
  sg13g2_buf_1 stage6 (.A(n5), .X(n6));
  sg13g2_inv_8 fan6_0 (.A(n6), .Y(f6_0));
  sg13g2_inv_8 fan6_1 (.A(n6), .Y(f6_1));
  sg13g2_inv_8 fan6_2 (.A(n6), .Y(f6_2));
  sg13g2_inv_8 fan6_3 (.A(n6), .Y(f6_3));
  sg13g2_inv_8 fan6_4 (.A(n6), .Y(f6_4));
  sg13g2_inv_8 fan6_5 (.A(n6), .Y(f6_5));
  sg13g2_inv_8 stage7 (.A(n6), .Y(n7));
  sg13g2_o21ai_1 fan7_0 (.A1(1'b0), .A2(n7), .B1(1'b1), .Y(f7_0));
  sg13g2_o21ai_1 fan7_1 (.A1(1'b0), .A2(n7), .B1(1'b1), .Y(f7_1));
  sg13g2_o21ai_1 fan7_2 (.A1(1'b0), .A2(n7), .B1(1'b1), .Y(f7_2));
  sg13g2_o21ai_1 fan7_3 (.A1(1'b0), .A2(n7), .B1(1'b1), .Y(f7_3));
  sg13g2_o21ai_1 stage8 (.A1(1'b0), .A2(n7), .B1(1'b1), .Y(out));
endmodule
