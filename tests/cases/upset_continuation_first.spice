* ----------------------------------------------------------------------------
*  upset_continuation_first.spice    continuation line before any element
* ----------------------------------------------------------------------------

+ VDD VDDH VSS
.subckt hv_cont A Y VDD VDDH VSS
XN0 Y A VSS VSS sg13_hv_nmos w=0.44u l=0.45u
.ends hv_cont
