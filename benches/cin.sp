* cin    input capacitance of hv_inv_1 and sg13g2_inv_1 by charge over swing, one run
* ----------------------------------------------------------------------------
*  cin.sp    input capacitance of hv_inv_1 and sg13g2_inv_1
* ----------------------------------------------------------------------------

* the method of char: a straight ramp of 0.25 ns from 20 % to 80 %, 30 fF
* on the output, the charge that the input source delivers over each edge
.param slew=0.25n ramp='slew/0.6'

vhdd vddh 0 {vdd}
vcore vdd 0 {vdd_core}
vgnd vss 0 0

* thick-oxide inverter from VDDH
vhin hin 0 pwl(0 0 1n 0 '1n+ramp' {vdd} 6n {vdd} '6n+ramp' 0)
xhv hin hout vdd vddh vss hv_inv_1
chv hout 0 30f

* kit inverter from the rows' VDD
vkin kin 0 pwl(0 0 1n 0 '1n+ramp' {vdd_core} 6n {vdd_core} '6n+ramp' 0)
xkit kout kin vdd vss sg13g2_inv_1
ckit kout 0 30f

.tran 1p 11n 0 5p

* the source current is negative while it charges the input
.meas tran hv_q_rise integ i(vhin) from=1n to=6n
.meas tran hv_q_fall integ i(vhin) from=6n to=11n
.meas tran kit_q_rise integ i(vkin) from=1n to=6n
.meas tran kit_q_fall integ i(vkin) from=6n to=11n
.meas tran hv_cin_rise_ff param='-hv_q_rise / vdd * 1e15'
.meas tran hv_cin_fall_ff param='hv_q_fall / vdd * 1e15'
.meas tran kit_cin_rise_ff param='-kit_q_rise / vdd_core * 1e15'
.meas tran kit_cin_fall_ff param='kit_q_fall / vdd_core * 1e15'
.meas tran hv_cin_ff param='max(hv_cin_rise_ff, hv_cin_fall_ff)'
.meas tran kit_cin_ff param='max(kit_cin_rise_ff, kit_cin_fall_ff)'
.meas tran cin_ratio param='hv_cin_ff / kit_cin_ff'
.end
