* ----------------------------------------------------------------------------
*  hv_andxor3_1.spice    3.3 V 16T hybrid AND/XOR, X = (A & B) ^ C
* ----------------------------------------------------------------------------

* Node Q is !((A & B) ^ C). N3 to N5 pass only a degraded high to Q at
* ABC = 111, and P4 with P5 restore it from B.
.subckt hv_andxor3_1 A B C X VDD VDDH VSS

* input inverters
XPA A_N A VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XNA A_N A VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XPC C_N C VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XNC C_N C VSS VSS sg13_hv_nmos w=0.44u l=0.45u

* first substructure
XP1 PU A VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XP2 PU B VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u
XP3 Q C PU VDDH sg13_hv_pmos w=1.00u l=0.40u
XN1 Q C PD VSS sg13_hv_nmos w=0.44u l=0.45u
XN2 PD A_N VSS VSS sg13_hv_nmos w=0.44u l=0.45u

* second substructure and the restoring path
XN3 Q A M VSS sg13_hv_nmos w=0.44u l=0.45u
XN4 M B C VSS sg13_hv_nmos w=0.44u l=0.45u
XN5 M C B VSS sg13_hv_nmos w=0.44u l=0.45u
XP4 B A_N PR VDDH sg13_hv_pmos w=1.00u l=0.40u
XP5 PR C_N Q VDDH sg13_hv_pmos w=1.00u l=0.40u

* output inverter; XNX is drawn as two 0.44 um fingers, one in each row
XPX X Q VDDH VDDH sg13_hv_pmos w=2.66u l=0.40u
XNX X Q VSS VSS sg13_hv_nmos w=0.88u l=0.45u
.ends hv_andxor3_1
