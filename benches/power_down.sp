* spruce-ring power-down bench: en low from the operating point on, LO 0 dBm at 745 MHz, RF idle

.param lo_dbm = 0 f_lo = 745e6

* vddlo is its own pin, set apart from vdda at the split-supply crossings
.param vdd_lo = {vdd}
.include harness.inc
.include rf_idle.inc

* after the harness, whose en is high; its edge is placed after the end of the run
.param en_dc = 0 en_low = 0 en_delay = 1

* the transient starts from the power-down operating point, so a failed .op shows as current here
.tran 10p 60n 0 10p
.save i(vsup_a) i(vsup_lo)

.control
run
meas tran idd_a_avg avg i(vsup_a) from=10n to=60n
meas tran idd_lo_avg avg i(vsup_lo) from=10n to=60n
let idd_off_a_ua = -1e6 * idd_a_avg
let idd_off_lo_ua = -1e6 * idd_lo_avg
let idd_off_ua = idd_off_a_ua + idd_off_lo_ua
print idd_off_ua idd_off_a_ua idd_off_lo_ua
.endc

.end
