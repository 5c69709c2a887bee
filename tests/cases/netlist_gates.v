// Two-flop gate netlist in the style of Yosys write_verilog

module pair(clk, rst_n, a, \q[0] , \q[1] , y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  output \q[0] ;
  wire \q[0] ;
  output \q[1] ;
  wire \q[1] ;
  output y;
  wire y;
  wire _0_;
  wire \stage.meta ;
  inv_x _1_ (
    .A(a),
    .Y(_0_)
  );
  dff_x _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\stage.meta ),
    .RESET_B(rst_n)
  );
  dff_x _3_ (
    .CLK(clk),
    .D(\stage.meta ),
    .Q(\q[0] ),
    .RESET_B(rst_n)
  );
  inv_x _4_ (
    .A(\stage.meta ),
    .Y(\q[1] )
  );
  tie_x _5_ (
    .HI(y)
  );
endmodule
