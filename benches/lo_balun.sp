* spruce-ring balun alone: LO 0 dBm at 745 MHz from 50 ohm, bias from sr_bias, outputs into the limiter's input pair

.param lo_dbm = 0 f_lo = 745e6

* SUPPLIES
* vdda through the whole circuit's feed; the limiter's decoupling is not in this deck, so vddlo is fed stiff
vsup_a sup_a 0 {vdd}
lsup_a sup_a sup_a1 1n
rsup_a sup_a1 vdda 0.5
vsup_lo vddlo 0 {vdd}

* BIAS, EN HIGH
xbias vdda 0 vdda nbias vcg vcs vcm_if enable disable sr_bias
.include ../build/netlist/sr_bias.spice

* LO FROM 50 OHM
vlo lo_src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (lo_dbm / 10))} {f_lo})
rlo lo_src lo_in 50

* DEVICE UNDER TEST
xdut vdda 0 nbias vcg vcs lo_in lo_bp lo_bn sr_lo_balun

* REPLICA OF THE LIMITER'S INPUT
* the same kit devices and sizes as MB1 to MB4, MT, CB, RL1, RL2, M1 and M2 in sr_lo_driver
XMB1 bias_p nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMB2 bias_p bias_p vddlo vddlo sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMB3 tail_gate bias_p vddlo vddlo sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMB4 tail_gate tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT tail tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=30 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCB tail_gate 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XRL1 limit_n vddlo 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
XRL2 limit_p vddlo 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
XM1 limit_n lo_bp tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 limit_p lo_bn tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.tran 2p 40n 0 2p
.save v(lo_bp) v(lo_bn) v(nbias) v(vcg) v(vcs)

.control
run
* the bias at the start of the run, before linearize leaves only the outputs
let bias_nbias = v(nbias)[0]
let bias_vcg = v(vcg)[0]
let bias_vcs = v(vcs)[0]
print bias_nbias bias_vcg bias_vcs
linearize v(lo_bp) v(lo_bn)
let lobp = v(lo_bp)
let lobn = v(lo_bn)
set wr_singlescale
set wr_vecnames
wrdata lo_balun.data lobp lobn
.endc

.end
