* ON-RESISTANCE OF THE RING SWITCHES WITH STATIC GATES
* Each copy of the quad has one phase on and both IF nodes held at 0 V, so the test current into rf_p
* flows through exactly one on-switch.

vsup vddlo 0 {vdd_lo}

* lo_dp LOW, SO lo_p IS HIGH
xquad_p vddlo 0 0 vddlo rf_p_p rf_n_p 0 0 sr_quad
itest_p 0 rf_p_p dc 1m

* lo_dn LOW, SO lo_n IS HIGH
xquad_n vddlo 0 vddlo 0 rf_p_n rf_n_n 0 0 sr_quad
itest_n 0 rf_p_n dc 1m

.control
op
let r_on_p = v(rf_p_p) / 1m
let r_on_n = v(rf_p_n) / 1m
let lo_p_high = v(xquad_p.lo_p)
let lo_n_high = v(xquad_n.lo_n)
set wr_singlescale
set wr_vecnames
wrdata switches.data r_on_p r_on_n lo_p_high lo_n_high
.endc
