* andxor3_driven, written for test_andxor3.py: one arc of hv_andxor3_1, B and C held through hv_inv_1
* ----------------------------------------------------------------------------
*  andxor3_driven.sp    one arc of hv_andxor3_1 with driven side inputs
* ----------------------------------------------------------------------------

.lib @MODELS@/cornerMOShv.lib mos_@PROCESS@
.lib @MODELS@/cornerMOSlv.lib mos_@PROCESS@
.include "@CELL@"
.include "@INVERTER@"
.temp @TEMP@
.param supply=@VDD@

vhigh vddh 0 {supply}
vside vside 0 {supply}
vcore vdd 0 1.2
vgnd vss 0 0

* the switching input: 0.08 ns from 20 % to 80 % is a straight ramp of 0.1333 ns
vin @INPUT@ 0 pwl(0 0 1n 0 1.13333n {supply} 8n {supply} 8.13333n 0)

* side inputs: A from a source, B and C through hv_inv_1 from their own supply,
* 5 fF on each driven net
@SIDES@

xdut a b c x vdd vddh vss hv_andxor3_1
cload x 0 10f

.tran 1p 15n 0 1p

.meas tran on_rise trig v(@INPUT@) val='supply/2' rise=1 targ v(x) val='supply/2' @ON_RISE@=1
.meas tran on_fall trig v(@INPUT@) val='supply/2' fall=1 targ v(x) val='supply/2' @ON_FALL@=1
.meas tran on_rise_ns param='on_rise * 1e9'
.meas tran on_fall_ns param='on_fall * 1e9'
.end
