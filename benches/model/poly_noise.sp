* NOISE OF A LONE res_high_po
xres node 0 0 sky130_fd_pr__res_high_po W=1 L=2.2
itest 0 node dc 10u ac 1

.control
op
let r_ohm = v(node) / 10u
set wr_singlescale
set wr_vecnames
wrdata poly_op.data r_ohm
noise v(node) itest lin 1 170e6 170e6
setplot noise1
let density = onoise_spectrum ^ 2
wrdata poly_noise.data density
.endc
