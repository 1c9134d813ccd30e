* ----------------------------------------------------------------------------
*  tap_no_subckt.spice    a netlist without hv_tap_1
* ----------------------------------------------------------------------------
* read by test_tap_bench.py
.subckt hv_inv_1 A Y VDD VDDH VSS
Cw0 A VDD 7.35e-17
.ends hv_inv_1
