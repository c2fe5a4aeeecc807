* QUAD AND LO PATH IN THE WHOLE CIRCUIT
* At 0 dBm a tone the quad is past its cubic range (its IM3 falls by 32 dB from 0 to -6 dBm), and the model
* fitted there put the chain's IIP3 2.9 dB low. -4 dBm from 50 ohm puts about -5 dBm on the terminals after
* the fixture's loss, where the IM3 products stand 30 to 47 dB above the fit's floor, which the runner checks
* (model bench at the five corners on the extracted quad). At -6 dBm the cold corners kept only 24 dB.
* The runner sets the band's f_lo, the tones f_rf1 and f_rf2 and the fixture's centre fix_f0.
.param lo_dbm = 0 rf_dbm = -4
.param rf_emf = {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))}

.include ../harness.inc

* RF, TWO TONES FROM 50 OHM THROUGH THE FIXTURE
* The quad's IF voltage depends on how the source terminates the image and the other mixing bands, so the
* quad is fitted behind the same fixture as the chain; 0 V sources read the current into each terminal.
vrf_1 rf_src1 0 dc 0 sin(0 {rf_emf} {f_rf1})
vrf_2 rf_src rf_src1 dc 0 sin(0 {rf_emf} {f_rf2})
rrf rf_src rf_in 50
xfix rf_in fix_p fix_n rf_fixture f0={fix_f0}
vrf_p2 fix_p rf_p dc 0
vrf_n2 fix_n rf_n dc 0
.include ../rf_fixture.inc

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran 2p 80n 0 2p
.save v(rf_p) v(rf_n) i(vrf_p2) i(vrf_n2) v(xdut.if_qp) v(xdut.if_qn) v(xdut.xifbuf.gate_p) v(xdut.xifbuf.gate_n)
.save v(xdut.xquad.lo_p) v(xdut.xquad.lo_n) v(if_p) v(if_n) v(xdut.lo_bp) v(xdut.lo_bn)

.control
run
linearize v(rf_p) v(rf_n) i(vrf_p2) i(vrf_n2) v(xdut.if_qp) v(xdut.if_qn) v(xdut.xifbuf.gate_p) v(xdut.xifbuf.gate_n) v(xdut.xquad.lo_p) v(xdut.xquad.lo_n) v(if_p) v(if_n) v(xdut.lo_bp) v(xdut.lo_bn)
let vrf = v(rf_p) - v(rf_n)
* the currents through the 0 V sources, each flowing into its RF terminal
let irf_p = i(vrf_p2)
let irf_n = i(vrf_n2)
let vifq = v(xdut.if_qp) - v(xdut.if_qn)
let vgate = v(xdut.xifbuf.gate_p) - v(xdut.xifbuf.gate_n)
let lop = v(xdut.xquad.lo_p)
let lon = v(xdut.xquad.lo_n)
let vif = v(if_p) - v(if_n)
let vlob = v(xdut.lo_bp) - v(xdut.lo_bn)
set wr_singlescale
set wr_vecnames
wrdata quad_lo.data vrf irf_p irf_n vifq vgate lop lon vif vlob
.endc
