# ----------------------------------------------------------------------------
#  crc8_rm.sdc    timing constraints of the routed block
# ----------------------------------------------------------------------------
# A 100 MHz clock, as the datasheet's power figures assume. Inputs arrive and
# outputs are taken 2 ns into the cycle from the same clock, with the
# library's characterised 0.08 ns slew at every input and 10 fF on every
# output. The clock is routed as a signal net (no clock tree until hv_buf_2),
# so it is ideal in STA before parasitics and propagated after.

set clock_period 10.0
set io_delay     2.0

create_clock -name clk -period $clock_period [get_ports clk]

set inputs [get_ports {rst_n load en din data[*]}]
set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [get_ports {crc[*] parity}]
set_input_transition 0.08 [all_inputs]
set_load 0.010 [all_outputs]
