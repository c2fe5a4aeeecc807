* WHOLE CIRCUIT, 890 AND 910 MHz AT -10 dBm, LO 730 MHz
* The run goes on to 130 ns so that the runner reads the two-tone bench's own window (30 to 80 ns) and a
* settled one (80 to 130 ns) from one record.
.param lo_dbm = 0 f_lo = 730e6
.param f_rf1 = 890e6 f_rf2 = 910e6 rf_dbm = -10
.param rf_emf = {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))}

.include ../harness.inc

* RF SOURCE AND FIXTURE
vrf1 rf_src1 0 dc 0 sin(0 {rf_emf} {f_rf1})
vrf2 rf_src rf_src1 dc 0 sin(0 {rf_emf} {f_rf2})
rrf rf_src rf_in 50
xfix rf_in rf_p rf_n rf_fixture

* FIXTURE ALONE
vcopy1 copy_src1 0 dc 0 sin(0 {rf_emf} {f_rf1})
vcopy2 copy_src copy_src1 dc 0 sin(0 {rf_emf} {f_rf2})
rcopy copy_src copy_in 50
xcopy copy_in fix_p fix_n rf_fixture
rcopy_load fix_p fix_n 200

.include ../rf_fixture.inc

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran 2p 130n 0 2p
.save v(if_p) v(if_n) v(fix_p) v(fix_n)

.control
run
linearize v(if_p) v(if_n) v(fix_p) v(fix_n)
let vif = v(if_p) - v(if_n)
let vfix = v(fix_p) - v(fix_n)
set wr_singlescale
set wr_vecnames
wrdata two_tone.data vif vfix
.endc
