* inv_energy, written for test_measure.py: energy that hv_inv_1 draws from VDDH on each output edge at tt
* ----------------------------------------------------------------------------
*  inv_energy.sp    energy of hv_inv_1 from VDDH on each edge
* ----------------------------------------------------------------------------

.lib @MODELS@/cornerMOShv.lib mos_tt
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include "@NETLIST@"
.temp 25

vhigh vddh 0 3.3
vcore vdd 0 1.2
vgnd vss 0 0

* 0.08 ns from 20 % to 80 % is a straight ramp of 0.1333 ns
va a 0 pwl(0 0 1n 0 1.13333n 3.3 8n 3.3 8.13333n 0)
xinv a y vdd vddh vss hv_inv_1
cload y 0 10f

.tran 0.5p 15n 0 0.5p

* charge from VDDH over each edge, and the settled current before the next
.meas tran q_in_rise integ i(vhigh) from=0.9n to=7.9n
.meas tran q_in_fall integ i(vhigh) from=7.9n to=14.9n
.meas tran i_high avg i(vhigh) from=7.4n to=7.9n
.meas tran i_low avg i(vhigh) from=14.4n to=14.9n

* the source current is negative while it delivers; the rising edge also
* charges the load, whose C V^2 is taken off
.meas tran e_out_fall_pj param='-3.3 * (q_in_rise - i_high * 7n) * 1e12'
.meas tran e_out_rise_pj param='(-3.3 * (q_in_fall - i_low * 7n) - 10f * 3.3 * 3.3) * 1e12'
.end
