* ----------------------------------------------------------------------------
*  glitch_inv.spice    inverter whose output flips for 40 ps
* ----------------------------------------------------------------------------

* Written for test_measure.py. The inverter has an exact 100 ps delay and an
* output slew equal to its input slew, and its output flips to the other rail
* for 40 ps from glitch_at, a parameter that the test sets.

.subckt glitch_inv A Y VDD VDDH VSS
tdelay A VSS late VSS z0=50 td=100p
rlate late VSS 50
vflip flip VSS pwl(0 0 {glitch_at} 0 {glitch_at + 5p} 1 {glitch_at + 45p} 1 {glitch_at + 50p} 0)
bout Y VSS v = abs(v(VDDH, VSS) - v(late, VSS) - v(VDDH, VSS) * v(flip, VSS))
.ends glitch_inv
