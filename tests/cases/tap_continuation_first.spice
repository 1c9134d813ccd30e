* ----------------------------------------------------------------------------
*  tap_continuation_first.spice    continuation line before any element
* ----------------------------------------------------------------------------
* read by test_tap_bench.py
+ VDD VDDH VSS
.subckt hv_tap_1 VDD VDDH VSS
Cw0 VDD VDDH 1.7893e-16
.ends hv_tap_1
