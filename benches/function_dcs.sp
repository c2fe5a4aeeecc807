* spruce-ring DCS1800 function bench: one tone at -20 dBm, LO 170 MHz below it

.param f_rf = 1747.5e6 rf_dbm = -20
.param f_lo = {f_rf - 170e6} lo_dbm = 0

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc

* RF SOURCE AND DCS1800 FIXTURE
* the EMF is written out on the element line, where signoff looks for a parameter that --at sets
* the fixture stays centred on the band when the tone moves to its edges
vrf rf_src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf})
rrf rf_src rf_in 50
xfix rf_in rf_p rf_n rf_fixture f0=1747.5e6
.include rf_fixture.inc

.tran 2p 80n 0 2p
.save v(if_p) v(if_n)

.control
run
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata function.data vif
.endc

.end
