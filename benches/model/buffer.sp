* IF BUFFER WITH ITS BIAS, TWO TONES AT TWO LEVELS
* src_emf is the differential EMF of each tone. The first run gives about the gate swing of the chain's
* two-tone bench at -10 dBm, and the second is 6 dB above it. The runner reads 80 to 130 ns, because over
* 30 to 80 ns the settling of the gate bias leaves enough in the IM3 bins to put the model's IIP3 1 dB low.
* A 5 ps step gives the same coefficients as 2 ps within 0.1% in less than half the time.
.param f_if1 = 160e6 f_if2 = 180e6 src_emf = 0.2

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

* TWO TONES FROM 100 OHM A SIDE
vp1 src_p1 0 dc 0 sin(0 {src_emf / 2} {f_if1})
vp2 src_p src_p1 dc 0 sin(0 {src_emf / 2} {f_if2})
rsrc_p src_p if_qp 100
vn1 src_n1 0 dc 0 sin(0 {-src_emf / 2} {f_if1})
vn2 src_n src_n1 dc 0 sin(0 {-src_emf / 2} {f_if2})
rsrc_n src_n if_qn 100

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran 5p 130n 0 5p
.save v(xifbuf.gate_p) v(xifbuf.gate_n) v(if_p) v(if_n)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(xifbuf.gate_p) v(xifbuf.gate_n) v(if_p) v(if_n)
let vgate = v(xifbuf.gate_p) - v(xifbuf.gate_n)
let vif = v(if_p) - v(if_n)
wrdata buffer_low.data vgate vif
alterparam src_emf = 0.4
reset
run
linearize v(xifbuf.gate_p) v(xifbuf.gate_n) v(if_p) v(if_n)
let vgate = v(xifbuf.gate_p) - v(xifbuf.gate_n)
let vif = v(if_p) - v(if_n)
wrdata buffer_high.data vgate vif
.endc
