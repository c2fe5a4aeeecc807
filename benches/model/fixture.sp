* RF FIXTURE FROM 50 OHM INTO THE IP'S INPUT IMPEDANCE
* The runner sets load_r, load_l and load_c from the quad run's z_in at 902.5 MHz; the unused reactance
* is given a value that makes it a short at RF.

* LOADED FIXTURE
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50 noisy=0
xfix rf_in rf_p rf_n rf_fixture
rload rf_p load_1 {load_r} noisy=0
lload load_1 load_2 {load_l}
cload load_2 rf_n {load_c}

* OUTPUT IMPEDANCE, 50 OHM SOURCE IDLE
rzs zs_in 0 50 noisy=0
xzs zs_in zs_p zs_n rf_fixture
izs zs_n zs_p dc 0 ac 1

.include ../rf_fixture.inc

.control
set wr_singlescale
set wr_vecnames

* NOISE FIRST, SO THAT ITS SPECTRUM IS THE PLOT noise1
noise v(rf_p, rf_n) vrf lin 362 562.5e6 2367.5e6
setplot noise1
let density = onoise_spectrum ^ 2
wrdata fixture_noise.data density

* 5 MHz STEPS THROUGH THE IMAGE, RF AND THIRD-HARMONIC BANDS
ac lin 362 562.5e6 2367.5e6
let h_re = real(v(rf_p) - v(rf_n))
let h_im = imag(v(rf_p) - v(rf_n))
let zs_re = real(v(zs_p) - v(zs_n))
let zs_im = imag(v(zs_p) - v(zs_n))
wrdata fixture_ac.data h_re h_im zs_re zs_im

* 0.1 MHz STEPS ACROSS THE RECEIVE BAND'S CHANNELS
ac lin 247 890.2e6 914.8e6
let h_re = real(v(rf_p) - v(rf_n))
let h_im = imag(v(rf_p) - v(rf_n))
wrdata fixture_band.data h_re h_im
.endc
