* Supplies, LO source and IF load around the whole IP

* a flat supply unless the bench ramps it
.param supply_start = {vdd} ramp = 1n
.param lo_on = 1

* SUPPLIES
vsup_a sup_a 0 dc {vdd} pwl(0 {supply_start} {ramp} {vdd})
lsup_a sup_a sup_a1 1n
rsup_a sup_a1 vdda 0.5
vsup_lo sup_lo 0 dc {vdd_lo} pwl(0 {supply_start * vdd_lo / vdd} {ramp} {vdd_lo})
lsup_lo sup_lo sup_lo1 1n
rsup_lo sup_lo1 vddlo 0.5
lgnd vss 0 0.2n

* ENABLE FROM A CMOS DRIVER ON VDDA
* en follows the supply's ramp and stays high, unless a bench moves its edge or sets it low at the
* operating point (en_dc)
.param en_low = {supply_start} en_dc = {vdd} en_delay = 0 en_edge = {ramp} en_width = 1 en_period = 2
ven en_src 0 dc {en_dc} pulse({en_low} {vdd} {en_delay} {en_edge} {en_edge} {en_width} {en_period})
ren en_src en 100

* LO FROM 50 OHM
vlo lo_src 0 dc 0 sin(0 {lo_on * 2 * sqrt(2 * 50 * 1e-3 * 10 ** (lo_dbm / 10))} {f_lo})
rlo lo_src lo_in 50

* DEVICE UNDER TEST
xdut vdda vddlo vss en lo_in rf_p rf_n if_p if_n spruce_ring

* IF LOAD, 200 OHM SAW
rif if_p if_n 200

.include ../spice/spruce_ring.spice
