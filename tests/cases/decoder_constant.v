/* Small cell netlist in the form Yosys writes */

module small(a, en, y, z);
  input [2:1] a;
  wire [2:1] a;
  input en;
  wire en;
  output y;
  wire y;
  output [1:0] z;
  wire [1:0] z;
  wire _0_;
  wire \inner[3] ;
  sg13g2_nand2_1 _1_ (
    .A(a[1]),
    .B(1'h1),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(z[0])
  );
  sg13g2_and2_1 _3_ (
    .A(en),
    .B(_0_),
    .X(\inner[3] )
  );
  sg13g2_buf_1 _4_ (
    .A(\inner[3] ),
    .X(z[1])
  );
  assign y = \inner[3] ;
endmodule
