* Tuned 1:2 balun of Q 20 from the 50 ohm RF source to the IP's RF terminals

.param fix_q = 20

* f0 is the centre frequency: the windings and the tuning capacitors scale together from the GSM900 fixture
* at 902.5 MHz, so the impedances and the Q stay the same and only the band moves
.subckt rf_fixture in out_p out_n f0=902.5e6
.param fix_scale = {902.5e6 / f0}
.param fix_l = {15n * fix_scale}
.param fix_r = {2 * 3.14159265 * f0 * fix_l / fix_q}
lpri in pri {fix_l}
rpri pri 0 {fix_r}
lsec_p out_p tap_p {fix_l}
rsec_p tap_p 0 {fix_r}
lsec_n 0 tap_n {fix_l}
rsec_n tap_n out_n {fix_r}
kpp lpri lsec_p 0.95
kpn lpri lsec_n 0.95
kss lsec_p lsec_n 0.95
* shunt capacitors tune the magnetising and leakage inductance at f0
cpri in 0 {1p * fix_scale}
csec_p out_p 0 {0.75p * fix_scale}
csec_n out_n 0 {0.75p * fix_scale}
.ends rf_fixture
