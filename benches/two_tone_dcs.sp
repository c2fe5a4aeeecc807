* spruce-ring DCS1800 two-tone bench: 1750 and 1770 MHz at -10 dBm, LO 1590 MHz at 0 dBm

.param lo_dbm = 0 f_lo = 1590e6
.param f_rf1 = 1750e6 f_rf2 = 1770e6 rf_dbm = -10
.param t_stop = 80e-9
.tran 2p {t_stop} 0 2p

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc

* RF SOURCES
* the EMF is written out on the element lines, where signoff looks for a parameter that --at sets
vrf1 rf_src1 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf1})
vrf2 rf_src rf_src1 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf2})

* DCS1800 FIXTURE FROM 50 OHM
rrf rf_src rf_in 50
xfix rf_in rf_p rf_n rf_fixture f0=1747.5e6

* FIXTURE ALONE INTO 200 OHM, FOR ITS LOSS
vcopy1 copy_src1 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf1})
vcopy2 copy_src copy_src1 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf2})
rcopy copy_src copy_in 50
xcopy copy_in fix_p fix_n rf_fixture f0=1747.5e6
rcopy_load fix_p fix_n 200

.include rf_fixture.inc

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.save v(if_p) v(if_n) v(fix_p) v(fix_n)

* HEADROOM OF THE IF PAIR, ITS TAIL AND THE BLEED SOURCES OVER THE RUN
.save @m.xdut.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifbuf.xmpair_p.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifbuf.xmpair_n.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xifbuf.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xifbuf.xmbleed_p.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xifbuf.xmbleed_n.msky130_fd_pr__pfet_01v8[vdsat]

* GATE AGAINST CHANNEL OF THE RING SWITCHES, BY THEIR NETS
.save v(xdut.xquad.lo_p) v(xdut.xquad.lo_n) v(rf_p) v(rf_n) v(xdut.if_qp) v(xdut.if_qn)

.control
run
linearize v(if_p) v(if_n) v(fix_p) v(fix_n)
let vif = v(if_p) - v(if_n)
let vfix = v(fix_p) - v(fix_n)
set wr_singlescale
set wr_vecnames
wrdata two_tone.data vif vfix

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
.endc

.end
