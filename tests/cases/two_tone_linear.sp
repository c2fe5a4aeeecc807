* two-tone post on a linear resistive network of the IP's impedances

.param f_rf1 = 890e6 f_rf2 = 910e6 rf_dbm = -10

* LINEAR STAND-IN: 300 ohm differential at the RF terminals, then a divider into the 200 ohm IF load
rin_p rf_p 0 150
rin_n rf_n 0 150
rser_p rf_p if_p 50
rser_n rf_n if_n 50
rif if_p if_n 200

* RF SOURCES
vrf1 rf_src1 0 dc 0 sin(0 {rf_emf} {f_rf1})
vrf2 rf_src rf_src1 dc 0 sin(0 {rf_emf} {f_rf2})
.include ../../benches/two_tone_stimulus.inc
.tran 2p 80n 0 2p

.end
