* INPUT IMPEDANCE OF THE IF BUFFER AT if_qp AND if_qn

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
rif if_p if_n 200

* ONE AMPERE INTO if_qp AND OUT OF if_qn
iz if_qn if_qp dc 0 ac 1

.control
ac lin 1 170e6 170e6
let zif = v(if_qp) - v(if_qn)
let zif_re = real(zif)
let zif_im = imag(zif)
set wr_singlescale
set wr_vecnames
wrdata buffer_input.data zif_re zif_im
.endc
