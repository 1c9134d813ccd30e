// ----------------------------------------------------------------------------
//  crc8_rm.sv    CRC-8 register with a Reed-Muller parity tree
// ----------------------------------------------------------------------------

// The parity tree instantiates hv_andxor3_1 by name, because the mapping
// does not pick that cell.

module crc8_rm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       en,
    input  logic       din,
    input  logic [7:0] data,
    output logic [7:0] crc,
    output logic       parity
);

  // ==========================================================================
  //  CRC register
  // ==========================================================================

  localparam logic [7:0] POLY = 8'h07;

  logic [7:0] state;
  logic       feedback;

  assign feedback = state[7] ^ din;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 8'h00;
    end else if (load) begin
      state <= data;
    end else if (en) begin
      state <= {state[6:0], 1'b0} ^ (feedback ? POLY : 8'h00);
    end
  end

  assign crc = state;

  // ==========================================================================
  //  Reed-Muller parity tree
  // ==========================================================================

  logic low_terms, high_terms, upper_terms;

  // s0 s1 + s2
  hv_andxor3_1 u_low (.A(state[0]), .B(state[1]), .C(state[2]), .X(low_terms));
  // s3 s4 + s5
  hv_andxor3_1 u_high (.A(state[3]), .B(state[4]), .C(state[5]), .X(high_terms));
  // s6 s7 + s0 s1 + s2
  hv_andxor3_1 u_upper (.A(state[6]), .B(state[7]), .C(low_terms), .X(upper_terms));

  assign parity = upper_terms ^ high_terms;

endmodule
