* hv_inv_1, written for test_tap_bench.py: a netlist without hv_tap_1
.subckt hv_inv_1 A Y VDD VDDH VSS
Cw0 A VDD 7.35e-17
.ends hv_inv_1
