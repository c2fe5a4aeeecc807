* NOISE AND GAIN OF THE LO BALUN WITH ITS BIAS, FROM THE 50 OHM LO SOURCE
* Noise at f_lo - 170 MHz, which mixes down to the IF, and gain at f_lo; the runner sets f_lo

* SUPPLY
vsup_a sup_a 0 {vdd}
lsup_a sup_a sup_a1 1n
rsup_a sup_a1 vdda 0.5
lgnd vss 0 0.2n

* BIAS AND BALUN, ENABLED
ven en_src 0 {vdd}
ren en_src en 100
xbias vdda vss en nbias vcg vcs vcm_if enable disable sr_bias
xbalun vdda vss nbias vcg vcs lo_in lo_bp lo_bn sr_lo_balun

* LO SOURCE, NO SIGNAL
vlo lo_src 0 dc 0 ac 1
rlo lo_src lo_in 50

.csparam image_hz = {f_lo - 170e6}
.csparam lo_hz = {f_lo}

.control
set wr_singlescale
set wr_vecnames

noise v(lo_bp, lo_bn) vlo lin 1 $&image_hz $&image_hz
setplot noise1
let density = onoise_spectrum ^ 2
wrdata balun_noise.data density

ac lin 1 $&lo_hz $&lo_hz
let gain_re = real(v(lo_bp) - v(lo_bn))
let gain_im = imag(v(lo_bp) - v(lo_bn))
wrdata balun_gain.data gain_re gain_im
.endc
