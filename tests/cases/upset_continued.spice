* ----------------------------------------------------------------------------
*  upset_continued.spice    ports and terminals on continuation lines
* ----------------------------------------------------------------------------

.subckt hv_cont A Y
+ VDD VDDH VSS
XP0 Y A VDDH
+ VDDH sg13_hv_pmos w=2.66u l=0.40u
* a comment between a line and its continuation
XN0 Y A
* terminals MX and VSS follow
+ MX VSS sg13_hv_nmos
+ w=0.44u l=0.45u
.ends hv_cont
