* WHOLE CIRCUIT, ONE TONE AT f_rf AND -20 dBm THROUGH THE FIXTURE, LO AT f_lo
* The runner sets the band's f_rf, f_lo and the fixture's centre fix_f0.
.param rf_dbm = -20 lo_dbm = 0
.param rf_emf = {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))}

.include ../harness.inc

* RF SOURCE AND FIXTURE
vrf rf_src 0 dc 0 sin(0 {rf_emf} {f_rf})
rrf rf_src rf_in 50
xfix rf_in rf_p rf_n rf_fixture f0={fix_f0}
.include ../rf_fixture.inc

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran 2p 80n 0 2p
.save v(if_p) v(if_n)

.control
run
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata chain.data vif
.endc
