* spruce-ring return loss bench: one tone at 902.5 MHz, -20 dBm, LO 732.5 MHz at 0 dBm, waves at both 50 ohm ports

.param f_rf = 902.5e6 rf_dbm = -20
.param f_lo = {f_rf - 170e6} lo_dbm = 0

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc

* RF SOURCE AND FIXTURE
vrf rf_src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf})
rrf rf_src rf_in 50
xfix rf_in fix_p fix_n rf_fixture
.include rf_fixture.inc

* CURRENT INTO THE IP'S RF TERMINALS
vsense_p fix_p rf_p dc 0
vsense_n fix_n rf_n dc 0

.tran 2p 80n 0 2p
.save v(rf_src) v(rf_in) v(lo_src) v(lo_in) v(rf_p) v(rf_n) i(vsense_p) i(vsense_n)

.control
run
linearize v(rf_src) v(rf_in) v(lo_src) v(lo_in) v(rf_p) v(rf_n) i(vsense_p) i(vsense_n)
let rfsrc = v(rf_src)
let rfin = v(rf_in)
let losrc = v(lo_src)
let loin = v(lo_in)
let vrf = v(rf_p) - v(rf_n)
let irf = (i(vsense_p) - i(vsense_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata return_loss.data rfsrc rfin losrc loin vrf irf
.endc

.end
