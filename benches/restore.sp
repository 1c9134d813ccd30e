* restore    node Q of hv_andxor3_1 at ABC = 111 with 10 MOhm to VSS
* ----------------------------------------------------------------------------
*  restore.sp    node Q of hv_andxor3_1 at ABC = 111
* ----------------------------------------------------------------------------

* N3 to N5 alone pass Q a high one NMOS threshold short of VDDH; the load
* keeps the off devices' leakage from lifting it to the rail.
vhdd vddh 0 {vdd}
vcore vdd 0 {vdd_core}
vgnd vss 0 0

va a 0 {vdd}
vb b 0 {vdd}
vc c 0 {vdd}
xdut a b c x vdd vddh vss hv_andxor3_1
rq xdut.q vss 10meg

.control
op
let andxor3_q_111_pct = 100 * v(xdut.q) / v(vddh)
print andxor3_q_111_pct
.endc
.end
