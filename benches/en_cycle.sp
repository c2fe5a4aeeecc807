* spruce-ring enable cycle: en low, high, low, high with one tone at -20 dBm and the LO running

.param f_rf = 902.5e6 rf_dbm = -20
.param f_lo = {f_rf - 170e6} lo_dbm = 0

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc

* after the harness: en rises at 20 and 820 ns and falls at 622 ns, from a power-down operating point
.param en_dc = 0 en_low = 0 en_delay = 20n en_edge = 1n en_width = 600n en_period = 800n

* RF SOURCE AND FIXTURE
* the EMF is written out on the element line, where signoff looks for a parameter that --at sets
vrf rf_src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf})
rrf rf_src rf_in 50
xfix rf_in rf_p rf_n rf_fixture
.include rf_fixture.inc

.tran 5p 1380n 0 5p
.save v(if_p) v(if_n) i(vsup_a) i(vsup_lo) v(xdut.nbias) v(xdut.vcm_if)

.control
run
linearize v(if_p) v(if_n) i(vsup_a) i(vsup_lo) v(xdut.nbias) v(xdut.vcm_if)
let vif = v(if_p) - v(if_n)
let idd = -i(vsup_a) - i(vsup_lo)
let nbias = v(xdut.nbias)
let vcm_if = v(xdut.vcm_if)
set wr_singlescale
set wr_vecnames
wrdata en_cycle.data vif idd nbias vcm_if
.endc

.end
