* spruce-ring wake-up bench: one tone at -20 dBm, LO 170 MHz below it, settled and woken from power-down

.param f_rf = 902.5e6 rf_dbm = -20
.param f_lo = {f_rf - 170e6} lo_dbm = 0

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc

* RF SOURCE AND FIXTURE
* the EMF is written out on the element line, where signoff looks for a parameter that --at sets
vrf rf_src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))} {f_rf})
rrf rf_src rf_in 50
xfix rf_in rf_p rf_n rf_fixture
.include rf_fixture.inc

.save v(if_p) v(if_n) i(vsup_a) i(vsup_lo)

.control
set wr_singlescale
set wr_vecnames

* SETTLED, FROM THE OPERATING POINT WITH en HIGH
* a 5 ps step gave the 2 ps function bench's gain within 0.001 dB at tt, at 40% of its CPU time per ns
tran 5p 80n 0 5p
linearize v(if_p) v(if_n) i(vsup_a) i(vsup_lo)
let vif = v(if_p) - v(if_n)
let idd = -i(vsup_a) - i(vsup_lo)
wrdata wake_settled.data vif idd

* WOKEN, FROM THE OPERATING POINT WITH en LOW
* en rises at 20 ns, and the run ends 0.55 us after it
alterparam en_dc = 0
alterparam en_low = 0
alterparam en_delay = 20e-9
alterparam en_edge = 1e-9
reset
tran 5p 570n 0 5p
linearize v(if_p) v(if_n) i(vsup_a) i(vsup_lo)
let vif = v(if_p) - v(if_n)
let idd = -i(vsup_a) - i(vsup_lo)
wrdata wake_up.data vif idd
.endc

.end
