module bus_escaped(clk, a, y, z);
  input clk;
  wire clk;
  input [1:0] a;
  wire [1:0] a;
  output [1:0] y;
  wire [1:0] y;
  output z;
  wire z;
  wire \u.w$1 ;
  sg13g2_nor2_2 \u.g[0] (
    .A(a[1]),
    .B(1'b0),
    .Y(\u.w$1 )
  );
  sg13g2_inv_8 _2_ (
    .A(\u.w$1 ),
    .Y(y[0])
  );
  assign y[1] = \u.w$1 ;
  assign z = 1'b1;
endmodule
