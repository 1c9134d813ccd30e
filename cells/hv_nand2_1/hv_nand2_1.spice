* ----------------------------------------------------------------------------
*  hv_nand2_1.spice    3.3 V two-input NAND
* ----------------------------------------------------------------------------

* The NMOS stack is drawn once in each row, so each row has its own inner node.
.subckt hv_nand2_1 A B Y VDD VDDH VSS
XN0 Y A S0 VSS sg13_hv_nmos w=0.44u l=0.45u
XN1 S0 B VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XN2 Y A S1 VSS sg13_hv_nmos w=0.44u l=0.45u
XN3 S1 B VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XP0 Y A VDDH VDDH sg13_hv_pmos w=2.66u l=0.40u
XP1 Y B VDDH VDDH sg13_hv_pmos w=2.66u l=0.40u
.ends hv_nand2_1
