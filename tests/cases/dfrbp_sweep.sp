* dfrbp_sweep, written for test_dfrbp_sweep.py: setup or hold of hv_dfrbp_1 with D rising, over a grid of offsets
* ----------------------------------------------------------------------------
*  dfrbp_sweep.sp    setup or hold of hv_dfrbp_1 over offsets
* ----------------------------------------------------------------------------

.lib @MODELS@/cornerMOShv.lib mos_@PROCESS@
.include "@CELL@"
.temp @TEMP@

* ============================================================================
*  Supplies, cell and loads
* ============================================================================

.param supply=@VDD@ hold=@HOLD@ offset=0
.param dramp='@D_SLEW@n / 0.6' cramp='@CLK_SLEW@n / 0.6'

vhigh vddh 0 {supply}
vcore vdd  0 @VDD_CORE@
vgnd  vss  0 0

xdut @PORTS@ hv_dfrbp_1
cq  q   0 10f
cqn q_n 0 10f

* reset released early
vreset reset_b 0 pwl(0 0 0.1n 0 0.15n {supply})

* ============================================================================
*  Edges
* ============================================================================

* Offsets are taken between the 50 % points of D and CLK, so each ramp is
* centred on its 50 % point. Setup moves D ahead of the edge by offset, hold
* moves it after the edge by offset.
.if (hold == 0)

.param tedge='1n + dramp + cramp'
.param twatch=0.5n
.param tstop='tedge + cramp + 2n'

vclk clk 0 pwl(0 0 {tedge-cramp/2} 0 {tedge+cramp/2} {supply})
vd   d   0 pwl(0 0 {tedge-offset-dramp/2} 0 {tedge-offset+dramp/2} {supply})

.else

* load pulse stores 1, D falls more than 1.5 ns ahead of the test edge
.param tload='0.5n + cramp'
.param tclose='tload + 1n + cramp'
.param tdrop='tclose + cramp'
.param tedge='tdrop + dramp + cramp + 1.5n'
.param twatch='tdrop + dramp/2 + 0.5n'
.param tstop='tedge + cramp + 2n'

vclk clk 0 pwl(0 0 {tload-cramp/2} 0 {tload+cramp/2} {supply}
+              {tclose-cramp/2} {supply} {tclose+cramp/2} 0
+              {tedge-cramp/2} 0 {tedge+cramp/2} {supply})
vd   d   0 pwl(0 {supply} {tdrop-dramp/2} {supply} {tdrop+dramp/2} 0
+              {tedge+offset-dramp/2} 0 {tedge+offset+dramp/2} {supply})

.endif

.csparam twatch={twatch}
.csparam tstop={tstop}

* ============================================================================
*  Sweep
* ============================================================================

* Each offset prints one line. Q counts as correct when it crosses 50 % of
* supply exactly once after twatch and ends within 10 % of supply of its
* final level (supply for setup, 0 for hold).
.control
set num_threads=1
let supply = @VDD@
let target = @TARGET@
let count  = @OFFSETS@
let index  = 0
while index < count
  let offset = (@OFFSET_FROM@ + index * @OFFSET_STEP@) * 1e-12
  alterparam offset = $&offset
  reset
  tran 2p $&tstop 0 2p

  let high  = v(q) gt (supply / 2)
  let last  = length(high) - 1
  let ahead = last - 1
  let late  = time ge twatch
  let moves = abs(high[1,$&last] - high[0,$&ahead]) * late[1,$&last]
  let crossings = floor(mean(moves) * last + 0.5)
  meas tran q_end find v(q) at=$&tstop
  let correct = (crossings eq 1) and (abs(q_end - target) lt (0.1 * supply))

  let offset_ps = offset * 1e12
  echo "sweep $&index offset_ps $&offset_ps crossings $&crossings q_end $&q_end correct $&correct"
  destroy all
  let index = index + 1
end
.endc

.end
