* hv_tap_1    substrate ties under both VSS rails and a VDDH well tie

.subckt hv_tap_1 VDD VDDH VSS
.ends hv_tap_1
