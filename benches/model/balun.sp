* NOISE AND GAIN OF THE LO BALUN WITH ITS BIAS, FROM THE 50 OHM LO SOURCE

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

.control
set wr_singlescale
set wr_vecnames

noise v(lo_bp, lo_bn) vlo lin 1 562.5e6 562.5e6
setplot noise1
let density = onoise_spectrum ^ 2
wrdata balun_noise.data density

ac lin 1 732.5e6 732.5e6
let gain_re = real(v(lo_bp) - v(lo_bn))
let gain_im = imag(v(lo_bp) - v(lo_bn))
wrdata balun_gain.data gain_re gain_im
.endc
