* hv_inv_1, extracted by Magic
.subckt hv_inv_1 A Y VDD VDDH VSS
Cw0 A VDD 7.35e-17
.ends hv_inv_1
