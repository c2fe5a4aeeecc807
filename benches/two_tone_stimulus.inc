* Fixture from 50 ohm behind the deck's two tones, and a copy of the fixture with its own tones at the same rf_dbm into 200 ohm for its loss

.param rf_emf = {2 * sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))}

* FIXTURE FROM 50 OHM
* the deck's own sources vrf1 and vrf2 drive rf_src at the same rf_dbm as the copy below
rrf rf_src rf_in 50
xfix rf_in rf_p rf_n rf_fixture

* FIXTURE ALONE
vcopy1 copy_src1 0 dc 0 sin(0 {rf_emf} {f_rf1})
vcopy2 copy_src copy_src1 dc 0 sin(0 {rf_emf} {f_rf2})
rcopy copy_src copy_in 50
xcopy copy_in fix_p fix_n rf_fixture
rcopy_load fix_p fix_n 200

.include rf_fixture.inc

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.save v(if_p) v(if_n) v(fix_p) v(fix_n)

.control
run
linearize v(if_p) v(if_n) v(fix_p) v(fix_n)
let vif = v(if_p) - v(if_n)
let vfix = v(fix_p) - v(fix_n)
set wr_singlescale
set wr_vecnames
wrdata two_tone.data vif vfix
.endc
