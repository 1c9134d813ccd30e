* ----------------------------------------------------------------------------
*  hv_inv_1.spice    3.3 V inverter, two NMOS fingers and one PMOS
* ----------------------------------------------------------------------------

.subckt hv_inv_1 A Y VDD VDDH VSS
XN0 Y A VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XN1 Y A VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XP0 Y A VDDH VDDH sg13_hv_pmos w=2.66u l=0.40u
.ends hv_inv_1
