* spruce-ring bias-loop bench: Tian's double injection at the beta multiplier's iprobe

.param lo_dbm = 0 f_lo = 745e6

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc
.include rf_idle.inc
.param lo_on = 0

iinj 0 xdut.xbias.nb dc 0 ac 0

.control
* VOLTAGE INJECTION
alter @v.xdut.xbias.vprobe[acmag] = 1
ac dec 20 1k 20g
let vx_re = real(v(xdut.xbias.pg))
let vx_im = imag(v(xdut.xbias.pg))
let vy_re = real(v(xdut.xbias.nb))
let vy_im = imag(v(xdut.xbias.nb))

* CURRENT INJECTION
alter @v.xdut.xbias.vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 20g
let ix_re = real(-i(v.xdut.xbias.vprobe))
let ix_im = imag(-i(v.xdut.xbias.vprobe))
let vx_re = ac1.vx_re
let vx_im = ac1.vx_im
let vy_re = ac1.vy_re
let vy_im = ac1.vy_im
set wr_singlescale
set wr_vecnames
wrdata loop.data vx_re vx_im vy_re vy_im ix_re ix_im
.endc

.end
