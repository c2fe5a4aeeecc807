* WHOLE CIRCUIT, 890 AND 910 MHz AT -10 dBm, LO 730 MHz
.param lo_dbm = 0 f_lo = 730e6
.param f_rf1 = 890e6 f_rf2 = 910e6 rf_dbm = -10

.include ../harness.inc
.include ../two_tone_stimulus.inc
