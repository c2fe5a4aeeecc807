* spruce-ring LO driver alone: balun outputs from 300 ohm at 745 MHz, loaded by the extracted quad

.param f_lo = 745e6
* Balun output levels and swing from lo_path at tt (lo_bp 1.335 V, lo_bn 1.287 V, 0.38 V peak each), nbias
* from the same run's operating point. The balun's loads are four 25 um res_generic_po, about 300 ohm.
.param bp_dc = 1.335 bn_dc = 1.287 lo_swing = 0.38 balun_ohms = 300 nbias_dc = 0.788

* SUPPLY
vsup_lo sup_lo 0 dc {vdd}
lsup_lo sup_lo sup_lo1 1n
rsup_lo sup_lo1 vddlo 0.5

* CONTROLS AND BIAS
ven enable 0 {vdd}
vdis disable 0 0
vnb nbias 0 {nbias_dc}

* LO FROM THE BALUN
vbp bp_src 0 dc {bp_dc} sin({bp_dc} {lo_swing} {f_lo})
rbp bp_src lo_bp {balun_ohms}
vbn bn_src 0 dc {bn_dc} sin({bn_dc} {-lo_swing} {f_lo})
rbn bn_src lo_bn {balun_ohms}

* DEVICE UNDER TEST AND ITS LOAD
xdrv vddlo 0 enable disable nbias lo_bp lo_bn lo_dp lo_dn sr_lo_driver
xquad vddlo 0 lo_dp lo_dn rf_p rf_n if_qp if_qn sr_quad
rrf_p rf_p 0 100
rrf_n rf_n 0 100
rif_p if_qp 0 300
rif_n if_qn 0 300
.include $ROOT/build/extracted/sr_quad_merged.spice

.tran 2p 40n 0 2p
.save v(xquad.lo_p) v(xquad.lo_n)

.control
run
linearize v(xquad.lo_p) v(xquad.lo_n)
let lop = v(xquad.lo_p)
let lon = v(xquad.lo_n)
set wr_singlescale
set wr_vecnames
wrdata lo_driver.data lop lon
.endc

.end
