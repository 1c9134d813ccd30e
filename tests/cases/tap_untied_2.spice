* ----------------------------------------------------------------------------
*  tap_untied_2.spice    untied substrate and NWell regions
* ----------------------------------------------------------------------------
* read by test_tap_bench.py
* one value sits on a continuation line
.subckt hv_tap_1 VDD VDDH VSS
Cw0 VDD VDDH 1.7893e-16
Cw1 VDD VSS 4.5039e-16
Cw2 VDDH VSS 6.3035e-16
Rfloat0 untied_substrate 0 1e15
Cw3 well_0 VDDH 3.2e-17
Rfloat1 well_0 0
+ 1e15
.ends hv_tap_1
