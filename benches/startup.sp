* spruce-ring start-up bench: supplies ramp from 0 V in {ramp}, LO idle

.param lo_dbm = 0 f_lo = 745e6

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc
.include rf_idle.inc

* after the harness, whose flat supply and running LO these replace
.param ramp = 1u supply_start = 0 lo_on = 0

* designed state of the beta multiplier for the reference operating point
.nodeset v(xdut.xbias.pg) = {vdd - 0.7} v(xdut.xbias.ng) = 0.9

.save v(xdut.xbias.ns) v(vss) i(v.xdut.xbias.vprobe) @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]

* the run ends 2 us after the ramp, where the figures are read
.tran 5n {ramp + 2u} 0 20n uic

.control
run
let last = length(time) - 1
let v_end = v(xdut.xbias.ns)[last] - v(vss)[last]
let i_core = i(v.xdut.xbias.vprobe)[last]
let leg = @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]
let leg_pct = 100 * abs(leg[last]) / abs(i_core)
print v_end i_core leg_pct
set v_end_value = $&v_end

op
let v_op = v(xdut.xbias.ns) - v(vss)
let v_end = $v_end_value
let ratio = 0
if v_op > 0.01
  let ratio = v_end / v_op
end
print v_op ratio
.endc

.end
