// ----------------------------------------------------------------------------
//  block_timing_tiny.v    one register that feeds itself through an inverter
// ----------------------------------------------------------------------------

module crc8_rm (clk, rst_n, q);
  input clk;
  input rst_n;
  output q;

  wire state;

  hv_dfrbp_1 r0 (.CLK(clk), .D(q), .RESET_B(rst_n), .Q(state), .Q_N());
  hv_inv_1 u1 (.A(state), .Y(q));
endmodule
