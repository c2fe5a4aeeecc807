* RF fixture with its 50 ohm source idle

vrf rf_src 0 dc 0
rrf rf_src rf_in 50
xfix rf_in rf_p rf_n rf_fixture

.include rf_fixture.inc
