* spruce-ring two-tone bench: 890 and 910 MHz at -10 dBm, LO 730 MHz at 0 dBm

.param f_lo = 730e6 lo_dbm = 0
.param f_rf1 = 890e6 f_rf2 = 910e6 rf_dbm = -10

.include harness.inc
.include two_tone_stimulus.inc

.end
