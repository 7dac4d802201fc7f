// one sg13g2_nand3_1, every pin on a port
module one_gate_nand3 (A, B, C, Y);
  input A, B, C;
  output Y;

  sg13g2_nand3_1 gate (.A(A), .B(B), .C(C), .Y(Y));
endmodule
