* spruce-ring quad alone: two tones from 100 ohm a side, LO edges from the driver's last stage, IF into the buffer's input network

.param f_lo = 720e6 f_rf1 = 890e6 f_rf2 = 910e6 rf_dbm = -10
.param rf_emf = {2 * sqrt(2 * 200 * 1e-3 * 10 ** (rf_dbm / 10))}
.param lo_edge = 40p

* SUPPLY
* The driver's decoupling is not in this deck, so vddlo is fed stiff from the source.
vsup vddlo 0 {vdd}

* LO EDGES
vlo_p chain_p2 0 pulse(0 {vdd} 0 {lo_edge} {lo_edge} {0.5 / f_lo - lo_edge} {1 / f_lo})
vlo_n chain_n2 0 pulse({vdd} 0 0 {lo_edge} {lo_edge} {0.5 / f_lo - lo_edge} {1 / f_lo})

* REPLICA OF THE DRIVER'S THIRD STAGE
* the same kit devices and sizes as MI3* and MX3* in sr_lo_driver
XMI3AP lo_dp chain_p2 vddlo vddlo sky130_fd_pr__pfet_01v8 L=0.15 W=84 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI3AN lo_dp chain_p2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI3BP lo_dn chain_n2 vddlo vddlo sky130_fd_pr__pfet_01v8 L=0.15 W=84 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI3BN lo_dn chain_n2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMX3AP lo_dn lo_dp vddlo vddlo sky130_fd_pr__pfet_01v8 L=0.15 W=21 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMX3AN lo_dn lo_dp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMX3BP lo_dp lo_dn vddlo vddlo sky130_fd_pr__pfet_01v8 L=0.15 W=21 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMX3BN lo_dp lo_dn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* the drawn driver's own wiring on its outputs, from its extraction
cw_lo_dp lo_dp 0 38.6f
cw_lo_dn lo_dn 0 38.6f

* DEVICE UNDER TEST
xquad vddlo 0 lo_dp lo_dn rf_p rf_n if_qp if_qn sr_quad

* RF, TWO TONES FROM 100 OHM A SIDE
vrf_p1 src_p1 0 dc 0 sin(0 {rf_emf / 2} {f_rf1})
vrf_p2 src_p src_p1 dc 0 sin(0 {rf_emf / 2} {f_rf2})
rrf_p src_p rf_p 100
vrf_n1 src_n1 0 dc 0 sin(0 {-rf_emf / 2} {f_rf1})
vrf_n2 src_n src_n1 dc 0 sin(0 {-rf_emf / 2} {f_rf2})
rrf_n src_n rf_n 100

* THE SAME SOURCE INTO A MATCHED LOAD, for the available power
vcp1 copy_p1 0 dc 0 sin(0 {rf_emf / 2} {f_rf1})
vcp2 copy_p copy_p1 dc 0 sin(0 {rf_emf / 2} {f_rf2})
rcopy_p copy_p fix_p 100
vcn1 copy_n1 0 dc 0 sin(0 {-rf_emf / 2} {f_rf1})
vcn2 copy_n copy_n1 dc 0 sin(0 {-rf_emf / 2} {f_rf2})
rcopy_n copy_n fix_n 100
rcopy_load fix_p fix_n 200

* IF LOAD, THE BUFFER'S INPUT NETWORK
* Each side as in sr_if_buffer: 300 ohm termination, 58 ohm and 4 pF low-pass, 5 pF MIM coupling with its
* bottom plate on the filter side, 10 kohm gate bias to vcm_if. The pair's gate is a 0.58 pF MIM: from the
* pair's .op at tt, Cgs of 0.41 pF less the 60% its source follows, 0.11 pF to the body, and the overlap Cgd
* of about 0.12 pF times (1 + A_v) with A_v 1.44, plus 10 fF of wiring.
vcm vcm_if 0 1.3
XRterm_p 0 if_qp 0 sky130_fd_pr__res_high_po W=8 L=6.125 mult=1 m=1
XRlp_p filt_p if_qp 0 sky130_fd_pr__res_high_po W=12 L=0.86 mult=1 m=1
XClp_p filt_p 0 sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 m=1
XCcpl_p gate_p filt_p sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XRgb_p vcm_if gate_p 0 sky130_fd_pr__res_high_po W=1 L=29.6 mult=1 m=1
XCpair_p gate_p 0 sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8 MF=1 m=1
XRterm_n 0 if_qn 0 sky130_fd_pr__res_high_po W=8 L=6.125 mult=1 m=1
XRlp_n filt_n if_qn 0 sky130_fd_pr__res_high_po W=12 L=0.86 mult=1 m=1
XClp_n filt_n 0 sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 m=1
XCcpl_n gate_n filt_n sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XRgb_n vcm_if gate_n 0 sky130_fd_pr__res_high_po W=1 L=29.6 mult=1 m=1
XCpair_n gate_n 0 sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8 MF=1 m=1

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran 2p 80n 0 2p
.save v(if_qp) v(if_qn) v(fix_p) v(fix_n)

.control
run
linearize v(if_qp) v(if_qn) v(fix_p) v(fix_n)
let vif = v(if_qp) - v(if_qn)
let vfix = v(fix_p) - v(fix_n)
set wr_singlescale
set wr_vecnames
wrdata quad.data vif vfix
.endc

.end
