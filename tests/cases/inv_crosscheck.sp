* inv_crosscheck    hv_inv_1 output fall at one grid point, apart from char

.lib @MODELS@/cornerMOShv.lib mos_tt
.include "@NETLIST@"
.temp 25

vvddh vddh 0 3.3
vvdd vdd 0 1.2
vvss vss 0 0

* 250 ps from 20 % to 80 % is a 416.7 ps ramp from rail to rail
va a 0 pwl(0 0 1n 0 1.4166667n 3.3)
xdut a y vdd vddh vss hv_inv_1
cy y 0 30f

.tran 0.5p 6n
.meas tran tphl trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
.meas tran tfall trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1
.end
