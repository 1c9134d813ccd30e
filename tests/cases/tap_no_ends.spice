* ----------------------------------------------------------------------------
*  tap_no_ends.spice    a .subckt without .ends
* ----------------------------------------------------------------------------
* read by test_tap_bench.py
.subckt hv_tap_1 VDD VDDH VSS
Cw0 VDD VDDH 1.7893e-16
Cw1 VDD VSS 4.5039e-16
