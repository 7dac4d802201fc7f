// nand3_1 A, nor2_2 B, nand3_1 C and nor2_2 A
module nand_nor (in, out);
  input in;
  output out;
  wire n0, n1, n2, n3, y;

  sg13g2_inv_8 drive (.A(in), .Y(n0));
  sg13g2_nand3_1 stage1 (.A(n0), .B(1'b1), .C(1'b1), .Y(n1));
  sg13g2_nor2_2 stage2 (.A(1'b0), .B(n1), .Y(n2));
  sg13g2_nand3_1 stage3 (.A(1'b1), .B(1'b1), .C(n2), .Y(n3));
  sg13g2_nor2_2 stage4 (.A(n3), .B(1'b0), .Y(out));
  sg13g2_inv_8 load (.A(out), .Y(y));
endmodule
