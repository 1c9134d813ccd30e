* ----------------------------------------------------------------------------
*  tap_transistor.spice    a transistor in the tap cell
* ----------------------------------------------------------------------------
* read by test_tap_bench.py
.subckt hv_tap_1 VDD VDDH VSS
X0 VSS VSS VSS VSS sg13_hv_nmos ad=0.1496p pd=1.56u as=0.1496p ps=1.56u w=0.44u l=0.45u
Cw0 VDD VDDH 1.7893e-16
.ends hv_tap_1
