* RF FIXTURE FROM 50 OHM INTO THE IP'S INPUT IMPEDANCE
* The runner sets load_r, load_l and load_c from the quad run's z_in at f_rf; the unused reactance
* is given a value that makes it a short at RF. It also sets the band's sweeps and the fixture's centre fix_f0.

* LOADED FIXTURE
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50 noisy=0
xfix rf_in rf_p rf_n rf_fixture f0={fix_f0}
rload rf_p load_1 {load_r} noisy=0
lload load_1 load_2 {load_l}
cload load_2 rf_n {load_c}

* OUTPUT IMPEDANCE, 50 OHM SOURCE IDLE
rzs zs_in 0 50 noisy=0
xzs zs_in zs_p zs_n rf_fixture f0={fix_f0}
izs zs_n zs_p dc 0 ac 1

.include ../rf_fixture.inc

* SWEEPS FOR THE CONTROL SECTION
.csparam sweep_start = {sweep_start}
.csparam sweep_stop = {sweep_stop}
.csparam sweep_points = {sweep_points}
.csparam channel_start = {channel_start}
.csparam channel_stop = {channel_stop}
.csparam channel_points = {channel_points}

.control
set wr_singlescale
set wr_vecnames

* NOISE FIRST, SO THAT ITS SPECTRUM IS THE PLOT noise1
noise v(rf_p, rf_n) vrf lin $&sweep_points $&sweep_start $&sweep_stop
setplot noise1
let density = onoise_spectrum ^ 2
wrdata fixture_noise.data density

* 5 MHz STEPS THROUGH THE IMAGE, RF AND THIRD-HARMONIC BANDS
ac lin $&sweep_points $&sweep_start $&sweep_stop
let h_re = real(v(rf_p) - v(rf_n))
let h_im = imag(v(rf_p) - v(rf_n))
let zs_re = real(v(zs_p) - v(zs_n))
let zs_im = imag(v(zs_p) - v(zs_n))
wrdata fixture_ac.data h_re h_im zs_re zs_im

* 0.1 MHz STEPS ACROSS THE RECEIVE BAND'S CHANNELS
ac lin $&channel_points $&channel_start $&channel_stop
let h_re = real(v(rf_p) - v(rf_n))
let h_im = imag(v(rf_p) - v(rf_n))
wrdata fixture_band.data h_re h_im
.endc
