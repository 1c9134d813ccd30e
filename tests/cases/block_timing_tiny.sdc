# ----------------------------------------------------------------------------
#  block_timing_tiny.sdc    clock and port constraints of the tiny design
# ----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports rst_n]
set_output_delay 2.0 -clock clk [get_ports q]
set_input_transition 0.08 [all_inputs]
set_load 0.010 [all_outputs]
