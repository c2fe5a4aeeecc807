* NOISE AND GAIN OF THE IF BUFFER WITH ITS BIAS, DRIVEN FROM THE SWITCHES AND FIXTURE
* The runner sets drive_ohm, half of 2 r_on plus the real part of the fixture's source impedance.

* SUPPLY
vsup_a sup_a 0 {vdd}
lsup_a sup_a sup_a1 1n
rsup_a sup_a1 vdda 0.5
lgnd vss 0 0.2n

* BIAS AND BUFFER, ENABLED
ven en_src 0 {vdd}
ren en_src en 100
xbias vdda vss en nbias vcg vcs vcm_if enable disable sr_bias
xifbuf vdda vss enable disable nbias vcm_if if_qp if_qn if_p if_n sr_if_buffer
rif if_p if_n 200 noisy=0

* NOISELESS DRIVE, ONE VOLT DIFFERENTIAL
vdrv_p drv_p 0 dc 0 ac 0.5 0
rdrv_p drv_p if_qp {drive_ohm} noisy=0
vdrv_n drv_n 0 dc 0 ac 0.5 180
rdrv_n drv_n if_qn {drive_ohm} noisy=0

.control
set wr_singlescale
set wr_vecnames

* one point a summary writes every device's own output noise beside the total
noise v(if_p, if_n) vdrv_p lin 1 170e6 170e6 1
setplot noise1
let density = onoise_spectrum ^ 2
wrdata buffer_noise.data density
wrdata buffer_noise_parts.data all

ac lin 1 170e6 170e6
let gain = (v(if_p) - v(if_n)) / (v(if_qp) - v(if_qn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata buffer_gain.data gain_re gain_im
.endc
