* Tuned 1:2 balun of Q 20 from the 50 ohm RF source to the IP's RF terminals

.param fix_l = 15n fix_q = 20 fix_f0 = 902.5e6
.param fix_r = {2 * 3.14159265 * fix_f0 * fix_l / fix_q}

.subckt rf_fixture in out_p out_n
lpri in pri {fix_l}
rpri pri 0 {fix_r}
lsec_p out_p tap_p {fix_l}
rsec_p tap_p 0 {fix_r}
lsec_n 0 tap_n {fix_l}
rsec_n tap_n out_n {fix_r}
kpp lpri lsec_p 0.95
kpn lpri lsec_n 0.95
kss lsec_p lsec_n 0.95
* shunt capacitors tune the magnetising and leakage inductance at 902.5 MHz
cpri in 0 1p
csec_p out_p 0 0.75p
csec_n out_n 0 0.75p
.ends rf_fixture
