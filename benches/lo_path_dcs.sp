* spruce-ring LO-path bench for DCS1800: LO 0 dBm at 1615 MHz, the top of the band, RF idle

.param lo_dbm = 0 f_lo = 1615e6

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc
.include rf_idle.inc

.tran 2p 40n 0 2p
.save v(xdut.xquad.lo_p) v(xdut.xquad.lo_n) v(if_p) v(if_n) i(vsup_a) i(vsup_lo) v(xdut.lo_bp) v(xdut.lo_bn) v(vddlo)

.control
* BALUN OPERATING POINT
* read on the ports, which keep their names in a drawn balun, and not on its devices
op
let balun_bp_dc = v(xdut.lo_bp)
let balun_bn_dc = v(xdut.lo_bn)
print balun_bp_dc balun_bn_dc

run
linearize v(xdut.xquad.lo_p) v(xdut.xquad.lo_n) v(if_p) v(if_n) i(vsup_a) i(vsup_lo) v(xdut.lo_bp) v(xdut.lo_bn) v(vddlo)
let lop = v(xdut.xquad.lo_p)
let lon = v(xdut.xquad.lo_n)
let vif = v(if_p) - v(if_n)
let idda = -i(vsup_a)
let iddlo = -i(vsup_lo)
let lobp = v(xdut.lo_bp)
let lobn = v(xdut.lo_bn)
let vlo = v(vddlo)
set wr_singlescale
set wr_vecnames
wrdata lo_path.data lop lon vif idda iddlo lobp lobn vlo
.endc

.end
