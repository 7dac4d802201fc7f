// one sg13g2_a21oi_1, every pin on a port
module one_gate_a21oi (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;

  sg13g2_a21oi_1 gate (.A1(A1), .A2(A2), .B1(B1), .Y(Y));
endmodule
