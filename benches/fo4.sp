* fo4    FO4 delay of hv_inv_1 beside sg13g2_inv_1, one run
* ----------------------------------------------------------------------------
*  fo4.sp    FO4 delay of hv_inv_1 beside sg13g2_inv_1
* ----------------------------------------------------------------------------

.param tedge=50p period=4n

vhdd vddh 0 {vdd}
vcore vdd 0 {vdd_core}
vgnd vss 0 0

* thick-oxide chain from VDDH
vhin hin 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {period/2} {period})
xh1 hin h1 vdd vddh vss hv_inv_1
xh2 h1 h2 vdd vddh vss hv_inv_1
xh1a h1 h1a vdd vddh vss hv_inv_1
xh1b h1 h1b vdd vddh vss hv_inv_1
xh1c h1 h1c vdd vddh vss hv_inv_1
xh3a h2 h3a vdd vddh vss hv_inv_1
xh3b h2 h3b vdd vddh vss hv_inv_1
xh3c h2 h3c vdd vddh vss hv_inv_1
xh3d h2 h3d vdd vddh vss hv_inv_1
xh4a h3a h4a vdd vddh vss hv_inv_1
xh4b h3b h4b vdd vddh vss hv_inv_1
xh4c h3c h4c vdd vddh vss hv_inv_1
xh4d h3d h4d vdd vddh vss hv_inv_1

* kit chain from the rows' VDD
vkin kin 0 pulse(0 {vdd_core} 0.5n {tedge} {tedge} {period/2} {period})
xk1 k1 kin vdd vss sg13g2_inv_1
xk2 k2 k1 vdd vss sg13g2_inv_1
xk1a k1a k1 vdd vss sg13g2_inv_1
xk1b k1b k1 vdd vss sg13g2_inv_1
xk1c k1c k1 vdd vss sg13g2_inv_1
xk3a k3a k2 vdd vss sg13g2_inv_1
xk3b k3b k2 vdd vss sg13g2_inv_1
xk3c k3c k2 vdd vss sg13g2_inv_1
xk3d k3d k2 vdd vss sg13g2_inv_1
xk4a k4a k3a vdd vss sg13g2_inv_1
xk4b k4b k3b vdd vss sg13g2_inv_1
xk4c k4c k3c vdd vss sg13g2_inv_1
xk4d k4d k3d vdd vss sg13g2_inv_1

.tran 1p 9n

* delays of the middle stage, from 50 % to 50 % of its own supply
.meas tran hv_fall trig v(h1) val='vdd/2' rise=2 targ v(h2) val='vdd/2' fall=2
.meas tran hv_rise trig v(h1) val='vdd/2' fall=2 targ v(h2) val='vdd/2' rise=2
.meas tran kit_fall trig v(k1) val='vdd_core/2' rise=2 targ v(k2) val='vdd_core/2' fall=2
.meas tran kit_rise trig v(k1) val='vdd_core/2' fall=2 targ v(k2) val='vdd_core/2' rise=2
.meas tran hv_fo4_ps param='(hv_fall + hv_rise) / 2 * 1e12'
.meas tran kit_fo4_ps param='(kit_fall + kit_rise) / 2 * 1e12'
.meas tran fo4_ratio param='hv_fo4_ps / kit_fo4_ps'
.end
