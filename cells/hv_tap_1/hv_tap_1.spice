* ----------------------------------------------------------------------------
*  hv_tap_1.spice    substrate ties at both VSS rails, one well tie
* ----------------------------------------------------------------------------

.subckt hv_tap_1 VDD VDDH VSS
.ends hv_tap_1
