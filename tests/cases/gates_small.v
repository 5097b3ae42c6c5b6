/* Typed-out gate netlist in the shape that Yosys writes */
module pair(clk, rst_n, d, q, q_n);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output q_n;
  wire q_n;
  wire _0_;
  wire stage;
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(d[1]),
    .Q(stage),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _2_ (
    .A(stage),
    .Y(_0_)
  );
  sg13g2_dfrbp_1 _3_ (
    .CLK(clk),
    .D(d[0]),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  assign q[1] = stage;
  assign q_n = _0_;
endmodule
