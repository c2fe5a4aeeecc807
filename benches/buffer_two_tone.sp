* spruce-ring IF buffer alone: 160 and 180 MHz from the quad's source impedance, with its bias

.param f_if1 = 160e6 f_if2 = 180e6 src_dbm = -12.5
.param src_emf = {2 * sqrt(2 * 200 * 1e-3 * 10 ** (src_dbm / 10))}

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

* TWO TONES FROM 100 OHM A SIDE, each at src_dbm available
vp1 src_p1 0 dc 0 sin(0 {src_emf / 2} {f_if1})
vp2 src_p src_p1 dc 0 sin(0 {src_emf / 2} {f_if2})
rsrc_p src_p if_qp 100
vn1 src_n1 0 dc 0 sin(0 {-src_emf / 2} {f_if1})
vn2 src_n src_n1 dc 0 sin(0 {-src_emf / 2} {f_if2})
rsrc_n src_n if_qn 100

* THE SAME SOURCE INTO A MATCHED LOAD, for the available power
vcp1 copy_p1 0 dc 0 sin(0 {src_emf / 2} {f_if1})
vcp2 copy_p copy_p1 dc 0 sin(0 {src_emf / 2} {f_if2})
rcopy_p copy_p fix_p 100
vcn1 copy_n1 0 dc 0 sin(0 {-src_emf / 2} {f_if1})
vcn2 copy_n copy_n1 dc 0 sin(0 {-src_emf / 2} {f_if2})
rcopy_n copy_n fix_n 100
rcopy_load fix_p fix_n 200

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran 2p 80n 0 2p
.save v(if_p) v(if_n) v(fix_p) v(fix_n)
.save @m.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vds] @m.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vds] @m.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vds] @m.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vds] @m.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vds] @m.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vdsat]

.control
run
set wr_singlescale
set wr_vecnames
let margin_p = @m.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vds] - @m.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = @m.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vds] - @m.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vdsat]
let tail = @m.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let bleed_p = abs(@m.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vdsat])
let bleed_n = abs(@m.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vdsat])
wrdata headroom.data margin_p margin_n tail bleed_p bleed_n
linearize v(if_p) v(if_n) v(fix_p) v(fix_n)
let vif = v(if_p) - v(if_n)
let vfix = v(fix_p) - v(fix_n)
wrdata two_tone.data vif vfix
.endc

.end
