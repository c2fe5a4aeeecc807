* spruce-ring two-tone bench: 890 and 910 MHz at -10 dBm, LO 730 MHz at 0 dBm

.param lo_dbm = 0 f_lo = 730e6
.param f_rf1 = 890e6 f_rf2 = 910e6 rf_dbm = -10
* the record ends after the 30 ns of settling and the 50 ns window; make linearity runs it longer to read a settled window
.param t_stop = 80e-9
.tran 2p {t_stop} 0 2p

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc

* RF SOURCES
* the EMF is written out on the element lines, where signoff looks for a parameter that --at sets
vrf1 rf_src1 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf1})
vrf2 rf_src rf_src1 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf2})
.include two_tone_stimulus.inc

* HEADROOM OF THE IF PAIR, ITS TAIL AND THE BLEED SOURCES OVER THE RUN
.save @m.xdut.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vdsat]

* GATE AGAINST CHANNEL OF THE RING SWITCHES, BY THEIR NETS
* the extracted quad keeps only its labelled nets, so the switches are read at lo_p, lo_n and their RF and IF nodes
.save v(xdut.xquad.lo_p) v(xdut.xquad.lo_n) v(rf_p) v(rf_n) v(xdut.if_qp) v(xdut.if_qn)

.control
setplot tran1
let lop = v(xdut.xquad.lo_p)
let lon = v(xdut.xquad.lo_n)
let rfp = v(rf_p)
let rfn = v(rf_n)
let ifqp = v(xdut.if_qp)
let ifqn = v(xdut.if_qn)
wrdata switch_terminals.data lop lon rfp rfn ifqp ifqn
let margin_p = @m.xdut.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = @m.xdut.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vdsat]
let tail = @m.xdut.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let bleed_p = abs(@m.xdut.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vdsat])
let bleed_n = abs(@m.xdut.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vdsat])
wrdata headroom.data margin_p margin_n tail bleed_p bleed_n

* IF PAIR OVERDRIVE AT THE OPERATING POINT
op
let vov_p = @m.xdut.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vth]
let vov_n = @m.xdut.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vth]
let pair_vov_v = vov_p
if vov_n < vov_p
  let pair_vov_v = vov_n
end
print pair_vov_v
.endc

.end
