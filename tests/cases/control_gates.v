// Hand-written gate-level case for verilog_to_spice

module control_case(clk, rst_n, data, q, bus);
  input clk;
  input rst_n;
  input data;
  output q;
  output [1:0] bus;
  wire _0_;
  wire \state[0] ;
  sg13g2_inv_1 _1_ (
    .A(data),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .CLK(clk)
  );
  sg13g2_nand2_1 _3_ (
    .B(\state[0] ),
    .A(clk),
    .Y(bus[1])
  );
  sg13g2_and2_1 _4_ (
    .A(\state[0] ),
    .B(1'b1),
    .X(bus[0])
  );
  assign q = \state[0] ;
endmodule
