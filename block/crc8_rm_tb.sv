// ----------------------------------------------------------------------------
//  crc8_rm_tb.sv    RTL against mapped netlist of crc8_rm
// ----------------------------------------------------------------------------
//
// The RTL (crc8_rm) and the mapped netlist, renamed crc8_rm_mapped, run side
// by side on the same stimulus with the library's Verilog models. Both are
// also compared with a bitwise CRC-8 model and the parity formula. A fixed
// seed keeps the stimulus the same from run to run.

`timescale 1ns / 1ps

module crc8_rm_tb;

  localparam int CYCLES = 2000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic       en = 1'b0;
  logic       din = 1'b0;
  logic [7:0] data = 8'h00;
  logic [7:0] crc_rtl, crc_mapped, expected;
  logic       parity_rtl, parity_mapped;
  int         errors = 0;
  int         seed = 20261220;

  crc8_rm        u_rtl    (.clk, .rst_n, .load, .en, .din, .data, .crc(crc_rtl), .parity(parity_rtl));
  crc8_rm_mapped u_mapped (.clk, .rst_n, .load, .en, .din, .data, .crc(crc_mapped),
                           .parity(parity_mapped));

  always #5 clk = ~clk;

  function automatic logic [7:0] step(logic [7:0] state, logic bit_in);
    logic feedback;
    feedback = state[7] ^ bit_in;
    return {state[6:0], 1'b0} ^ (feedback ? 8'h07 : 8'h00);
  endfunction

  function automatic logic rm_parity(logic [7:0] s);
    return (s[0] & s[1]) ^ s[2] ^ (s[3] & s[4]) ^ s[5] ^ (s[6] & s[7]);
  endfunction

  // ==========================================================================
  //  Stimulus and comparison
  // ==========================================================================

  initial begin
    expected = 8'h00;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk);
      if (crc_rtl !== expected || crc_mapped !== expected
          || parity_rtl !== rm_parity(expected) || parity_mapped !== rm_parity(expected)) begin
        errors++;
        if (errors <= 10)
          $display("tb: cycle %0d expected %h/%b, rtl %h/%b, mapped %h/%b", cycle, expected,
                   rm_parity(expected), crc_rtl, parity_rtl, crc_mapped, parity_mapped);
      end
      load = ($urandom(seed) % 16) == 0;
      seed = seed + 1;
      en   = ($urandom(seed) % 4) != 0;
      seed = seed + 1;
      din  = $urandom(seed) % 2;
      seed = seed + 1;
      data = $urandom(seed) % 256;
      seed = seed + 1;
      if (cycle == CYCLES / 2) begin
        // asynchronous reset away from the clock edge
        #2 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        expected = 8'h00;
        load = 1'b0;
        en = 1'b0;
      end
      if (load)
        expected = data;
      else if (en)
        expected = step(expected, din);
    end
    $display("tb: %0d cycles, %0d mismatches", CYCLES, errors);
    $finish;
  end

endmodule
