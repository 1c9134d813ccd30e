* ----------------------------------------------------------------------------
*  tap_untied_1.spice    one untied substrate region
* ----------------------------------------------------------------------------
* read by test_tap_bench.py
.subckt hv_tap_1 VDD VDDH VSS
Cw0 VDD VDDH 1.7893e-16
Cw1 VDD VSS 4.5039e-16
Cw2 VDDH VSS 6.3035e-16
Cw3 untied_substrate VSS 2.1e-17
Rfloat0 untied_substrate 0 1e15
.ends hv_tap_1
