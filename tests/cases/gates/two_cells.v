/* gate-level case: one flop and its inverter, in the shape that Yosys writes */

module trim_reg(clk, rst_n, load, d, code);
  input clk;
  input rst_n;
  input load;
  input [4:0] d;
  output [4:0] code;
  wire _00_;
  sg13g2_inv_1 _07_ (
    .A(_00_),
    .Y(code[4])
  );
  sg13g2_dfrbpq_1 _18_ (
    .CLK(clk),
    .D(d[4]),
    .Q(_00_),
    .RESET_B(rst_n)
  );
endmodule
