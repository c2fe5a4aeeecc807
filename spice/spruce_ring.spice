* spruce-ring: resistive double-balanced ring mixer, 890-915 MHz to 170 MHz IF

.subckt spruce_ring vdda vddlo vss en lo_in rf_p rf_n if_p if_n

* BIAS
xbias vdda vss en nbias vcg vcs vcm_if enable disable sr_bias

* LO PATH
xbalun vdda vss nbias vcg vcs lo_in lo_bp lo_bn sr_lo_balun
xdriver vddlo vss enable disable nbias lo_bp lo_bn lo_dp lo_dn sr_lo_driver
xquad vddlo vss lo_dp lo_dn rf_p rf_n if_qp if_qn sr_quad

* IF
xifbuf vdda vss enable disable nbias vcm_if if_qp if_qn if_p if_n sr_if_buffer

.ends spruce_ring
