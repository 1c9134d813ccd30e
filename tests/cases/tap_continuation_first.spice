* hv_tap_1, written for test_tap_bench.py: a continuation line before any element
+ VDD VDDH VSS
.subckt hv_tap_1 VDD VDDH VSS
Cw0 VDD VDDH 1.7893e-16
.ends hv_tap_1
