* ----------------------------------------------------------------------------
*  tap_short_element.spice    capacitor Cw1 without a value
* ----------------------------------------------------------------------------
* read by test_tap_bench.py
.subckt hv_tap_1 VDD VDDH VSS
Cw0 VDD VDDH 1.7893e-16
Cw1 VDD VSS
.ends hv_tap_1
