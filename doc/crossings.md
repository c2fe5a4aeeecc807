# Crossings

The four locked corners do not reach every combination that the specification's ranges allow, so
we run the whole circuit once more at the crossings of process, supply, temperature and passives
listed below. They run outside CI, with the same benches as the locked rows, on the extracted quad,
LO driver and balun (Magic's netlists with their fingers joined) and the other blocks' schematics. lo_path runs with the
same eight fixed-seed mismatch samples as the locked rows, so skew and isolation are judged on
their worst sample.

| Crossing | Process | vdda | vddlo | Temperature | Passives |
|---|---|---|---|---|---|
| ff_cold_high | ff | 1.98 V | 1.98 V | -40 C | high |
| ff_cold_high_low_vdd | ff | 1.62 V | 1.62 V | -40 C | high |
| ss_cold_low | ss | 1.62 V | 1.62 V | -40 C | low |
| ff_hot_low_vdd | ff | 1.62 V | 1.62 V | 85 C | low |
| ss_hot_low | ss | 1.62 V | 1.62 V | 85 C | low |
| sf_cold, sf_hot | sf | 1.62 V | 1.62 V | -40 C, 85 C | high |
| fs_cold, fs_hot | fs | 1.62 V | 1.62 V | -40 C, 85 C | high |
| split_a_high | ff | 1.98 V | 1.62 V | -40 C | high |
| split_lo_high | ss | 1.62 V | 1.98 V | 85 C | low |

The corners are in signoff/crossings/spruce_ring_crossings.toml. `make crossings` at commit
7850907 ran every table below in one go, in about 30 minutes beside a whole signoff run on the same
8 cores:

```
signoff sim signoff/crossings/spruce_ring_crossings.toml two_tone --corner CROSSINGS
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path --corner CROSSINGS
signoff sim signoff/crossings/spruce_ring_crossings.toml function --corner CROSSINGS --at f_rf=902.5e6
signoff sim signoff/crossings/spruce_ring_crossings.toml startup --corner CROSSINGS --at ramp=10n,10u
signoff sim signoff/crossings/spruce_ring_crossings.toml buffer_two_tone --corner CROSSINGS
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path two_tone --corner ss_cold,ff_hot --at lo_dbm=-3
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path two_tone --corner ss_cold,ff_hot --at lo_dbm=3
signoff sim signoff/crossings/spruce_ring_crossings.toml two_tone_dcs --corner CROSSINGS
signoff sim signoff/crossings/spruce_ring_crossings.toml function_dcs --corner CROSSINGS --at f_rf=1747.5e6
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path_dcs --corner CROSSINGS
signoff sim signoff/crossings/spruce_ring_crossings.toml power_down wake_up --corner CROSSINGS
python3 -m spruce.crossings build/crossings --bench ...
```

lo_path runs the eight fixed-seed samples of the locked skew row. The DCS1800 and power-down benches
have no rows in this configuration, so they run nominal.

## Findings

These runs are on the drawn LO path and quad. Each crossing is judged against the specification's
rows and the project's own rows of signoff/spruce_ring.toml (iip3_margin at +13.5 dBm, gain_margin at
-4.5 dB, lo_overshoot at 30 mV, lo_rise_p and lo_rise_n at 60 ps, wake_up at 0.5 dB, and the DCS1800
rows at +10 dBm, -5 dB and 6.9 ps).

- No crossing misses a row of the specification in GSM900 or comes within its guard. The least IIP3
  is +12.59 dBm (ff_hot_low_vdd), the least gain -3.18 dB (sf_hot), the largest skew in any sample
  5.20 ps (ss_hot_low) and the least isolation 74.9 dB (ss_cold_low).
- Three crossings fall under the project's 13.5 dBm: ff_hot_low_vdd (+12.59 dBm), ss_hot_low
  (+12.94 dBm) and split_lo_high (+13.07 dBm), and fs_hot comes within 0.5 dB of it. All three have
  low resistors and 85 C, where the pair runs at its largest Vov (0.15 V) and the bleed sources
  nearly leave saturation (signoff/pending, crossing_iip3_margin).
- The gates overshoot their settled level by at most 29.3 mV at every crossing with the LO at
  0 dBm, and by 29.9 mV in the worst sample with the LO at +3 dBm (ss_cold).
- Rising edges stay at or under 58.9 ps except at ss_hot_low, where lo_p rises in 61.5 ps in the
  worst sample (signoff/pending, lo_edge_time).
- In DCS1800 the drawn driver stalls at sf_cold, where the gain falls to -14.3 dB (two_tone_dcs) and
  -10.5 dB (function_dcs) and lo_path_dcs finds no complementary phases, and it runs at 21% duty
  with 12.1 ps of nominal skew at ss_cold_low, where the two-tone IIP3 reads +7.32 dBm. The cause
  and the attempts are in doc/failures.md (Drawn driver stalls at 1615 MHz at the cold corners), and
  the rows are open in signoff/pending. The other nine crossings give +12.92 to +16.78 dBm and 0.89
  to 5.95 ps of nominal skew at 1615 MHz.
- The power-down current stays at or under 21.5 uA (fs_hot), and both supply splits give 5.8 uA
  (split_a_high) and 7.1 uA (split_lo_high), so with en low neither the en buffer nor the level
  shifter draws crowbar current with vdda and vddlo 0.36 V apart either way. Each figure is the mean
  over 10 to 60 ns with the LO running, part LO cycle included (doc/datasheet.md, Power-down and
  wake-up), so the figures of a few uA name no static path on vddlo. With en high the level
  shifter is a cross-coupled pair with no inverter across the domains, and no bench separates its
  current from the rest. The wake-up lands within 0.003 dB of the settled gain at every crossing.
  The wake-up row's 0.5 dB limit equals the tool's 0.5 dB guard, so every wake-up figure below is
  marked near.
- The gates sit at 2.00 V at ff_cold_high and split_lo_high, where vddlo is 1.98 V, and a switch
  sees up to 2.19 V from gate to its lower channel terminal during the two-tone run. Both lie above
  the 1.95 V of the kit's model range whatever the driver does (doc/datasheet.md).
- The LO at -3 and +3 dBm moves the IIP3 by at most 0.1 dB at ss_cold and ff_hot, and the worst
  skew sample to 6.25 ps (ff_hot, +3 dBm).
- The IF pair keeps 0.130 V above Vdsat at the two-tone peak at ff_hot_low_vdd and 0.143 V at
  fs_hot, under the 0.15 V of the plan. The bleed sources keep 0.010 V at split_lo_high and 0.015 V
  at ss_hot_low, and the tail 0.121 V there (signoff/pending).

## Skew over thirty mismatch samples

`make skew30` at commit 7850907 ran thirty samples at ss_cold, the locked corner with the largest
worst sample of eight in CI (4.53 ps), on the extracted LO path and quad:

```
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path --corner ss_cold --samples 30
```

| LO | Samples | Mean skew | Sigma | Worst sample | Least isolation |
|---|---|---|---|---|---|
| 0 dBm | 30 | 3.56 ps | 1.33 ps | 6.16 ps (sample 30) | 74.9 dB |

The mean and sigma are taken over the thirty samples' figures in signoff's spec/values.csv. The
worst sample lies 2.0 sigma above the mean, inside the 15 ps limit. The nominal skew at ss_cold is
3.93 ps (offsets +3.93 and -3.16 ps), so most of it is systematic.

## Tables

The tables below were written by `python3 -m spruce.crossings` from the run folders of that
`make crossings` run, with lo_path_dcs left out, because its post finds no complementary phases at
sf_cold and spruce.crossings refuses a run without figures. Each figure is the worst over the eight
mismatch samples and the nominal run (least or greatest as marked by the row it belongs to), or the
range where no side is worse. Headroom figures are the least over the two-tone window. `miss` or
`near` marks a figure outside a row's limit or within the guard of it, counting the project's rows as
well as the specification's.

### Bench two_tone (two_tone)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ff_cold_high | 16.76 | -1.966 | 0.2318 | 0.09375 | 0.2684 | 0.1812 | 2.185 |
| ff_cold_high_low_vdd | 14.73 | -2.366 | 0.1692 | 0.07809 | 0.1735 | 0.1532 | 1.838 |
| ss_cold_low | 14.06 | -1.462 | 0.3474 | 0.08977 | 0.124 | 0.051 | 1.817 |
| ff_hot_low_vdd | **12.59** miss | -1.735 | 0.1302 | 0.1541 | 0.1522 | 0.0268 | 1.835 |
| ss_hot_low | **12.94** miss | -2.001 | 0.2482 | 0.1525 | 0.1212 | 0.01478 | 1.834 |
| sf_cold | 14.75 | -2.613 | 0.3519 | 0.0691 | 0.1392 | 0.1082 | 1.834 |
| sf_hot | 14.18 | -3.178 | 0.2809 | 0.1262 | 0.1431 | 0.05328 | 1.845 |
| fs_cold | 14.1 | -2.453 | 0.1847 | 0.08617 | 0.1621 | 0.1472 | 1.84 |
| fs_hot | 13.72 near | -3.066 | 0.1426 | 0.1432 | 0.1573 | 0.07605 | 1.844 |
| split_a_high | 15.91 | -1.992 | 0.2328 | 0.09375 | 0.2686 | 0.1811 | 1.838 |
| split_lo_high | **13.07** miss | -1.961 | 0.2444 | 0.1525 | 0.121 | 0.01033 | 2.193 |

- ff_hot_low_vdd: two_tone.iip3_dbm misses its row
- ss_hot_low: two_tone.iip3_dbm misses its row
- fs_hot: two_tone.iip3_dbm comes within the guard of its row
- split_lo_high: two_tone.iip3_dbm misses its row

### Bench lo_path (lo_path)

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_bp_dc | balun_bn_dc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_high | 2.918 | 78.8 | 30.65 | 23.7 | 6.959 | 36.53 | 36.86 | 25.81 | 26.19 | 50.3 to 51.18 | 48.54 to 49.52 | 2.003 | 1.978 to 1.979 | 24.94 | -0.03067 | 1.331 to 1.408 | 1.236 to 1.338 |
| ff_cold_high_low_vdd | 1.125 | 79.4 | 23.24 | 18.22 | 5.029 | 44.44 | 44.52 | 31.46 | 32.03 | 49.7 to 50.03 | 49.97 to 50.2 | 1.639 | 1.62 to 1.62 | 18.47 | -0.01993 | 1.135 to 1.203 | 1.069 to 1.162 |
| ss_cold_low | 4.129 | 74.85 | 23.8 | 18.63 | 5.177 | 57.65 | 55.68 | 44.45 | 44.98 | 49.05 to 50.05 | 50.11 to 51.2 | 1.644 | 1.62 to 1.621 | 22.83 | -0.02979 | 1.245 to 1.298 | 1.192 to 1.265 |
| ff_hot_low_vdd | 2.436 | 76.6 | 27.87 | 21.52 | 6.382 | 52.53 | 51.59 | 39.82 | 40.11 | 50.84 to 52.22 | 47.99 to 49.42 | 1.64 | 1.619 to 1.619 | 21.13 | -0.007285 | 1.134 to 1.183 | 1.074 to 1.14 |
| ss_hot_low | 5.199 | 76.19 | 24.93 | 18.98 | 5.98 | **61.52** miss | 58.87 | 47.24 | 47.08 | 50.94 to 51.8 | 48.67 to 49.7 | 1.642 | 1.62 to 1.62 | 22.37 | -0.006713 | 1.203 to 1.245 | 1.142 to 1.204 |
| sf_cold | 3.473 | 77.43 | 19.9 | 15.15 | 4.757 | 55 | 53.33 | 43.61 | 43.72 | 46.16 to 49.37 | 50.67 to 53.68 | 1.649 | 1.62 to 1.621 | 27.97 | -0.03267 | 1.233 to 1.3 | 1.184 to 1.276 |
| sf_hot | 1.941 | 79.16 | 20.5 | 15 | 5.508 | 55.68 | 54.29 | 43.64 | 43.68 | 49.92 to 50.31 | 49.59 to 49.94 | 1.637 | 1.62 to 1.62 | 17.46 | -0.01038 | 1.185 to 1.242 | 1.134 to 1.211 |
| fs_cold | 4.394 | 77.76 | 23.45 | 18.41 | 5.053 | 47.13 | 47.16 | 37.13 | 38.05 | 48.49 to 49.58 | 50.21 to 51.1 | 1.643 | 1.621 to 1.621 | 21.95 | -0.02384 | 1.107 to 1.169 | 1.025 to 1.112 |
| fs_hot | 2.369 | 79.23 | 23.48 | 17.8 | 5.707 | 55.18 | 53.93 | 42.74 | 43.12 | 50.36 to 50.92 | 49.25 to 49.81 | 1.649 | 1.619 to 1.62 | 29.32 | -0.01004 | 1.067 to 1.117 | 0.9785 to 1.052 |
| split_a_high | 3.947 | 79.53 | 28.99 | 23.7 | 5.305 | 45.28 | 44.02 | 31.3 | 31.17 | 49.88 to 50.29 | 50.02 to 50.36 | 1.633 | 1.619 to 1.62 | 14.17 | -0.01616 | 1.331 to 1.408 | 1.236 to 1.338 |
| split_lo_high | 2.057 | 75.31 | 26.64 | 18.98 | 7.676 | 48.04 | 47.29 | 38.7 | 39.04 | 50.74 to 52.13 | 47.79 to 49.21 | 2.005 | 1.979 to 1.98 | 25.1 | -0.01133 | 1.203 to 1.245 | 1.142 to 1.204 |

- ss_hot_low: lo_path.rise_p_ps misses its row

### Bench function (function)

| Corner | gain_db |
|---|---|
| ff_cold_high | -1.695 |
| ff_cold_high_low_vdd | -2.067 |
| ss_cold_low | -1.211 |
| ff_hot_low_vdd | -1.461 |
| ss_hot_low | -1.725 |
| sf_cold | -2.307 |
| sf_hot | -2.856 |
| fs_cold | -2.145 |
| fs_hot | -2.738 |
| split_a_high | -1.713 |
| split_lo_high | -1.697 |


### Bench startup (startup)

| Corner | ratio | leg_pct |
|---|---|---|
| ff_cold_high | 1 to 1 | 1.656e-09 |
| ff_cold_high_low_vdd | 1 to 1 | 1.586e-09 |
| ss_cold_low | 1 to 1 | 1.744e-10 |
| ff_hot_low_vdd | 1 to 1 | 3.957e-06 |
| ss_hot_low | 1 to 1 | 1.21e-06 |
| sf_cold | 1 to 1 | 2.558e-09 |
| sf_hot | 0.9999 to 1 | 8.857e-06 |
| fs_cold | 1 to 1 | 1.728e-10 |
| fs_hot | 1 to 1 | 1.47e-06 |
| split_a_high | 1 to 1 | 1.655e-09 |
| split_lo_high | 1 to 1 | 1.21e-06 |


### Bench buffer_two_tone (buffer_two_tone)

| Corner | iip3_dbm | gain_db | pair_headroom_v |
|---|---|---|---|
| ff_cold_high | 12.09 | 3.689 | 0.1625 |
| ff_cold_high_low_vdd | 10.23 | 3.286 | 0.1023 |
| ss_cold_low | 9.368 | 4.254 | 0.2743 |
| ff_hot_low_vdd | 7.405 | 3.99 | 0.05777 |
| ss_hot_low | 8.023 | 3.82 | 0.163 |
| sf_cold | 10.51 | 3.04 | 0.2819 |
| sf_hot | 9.525 | 2.559 | 0.2019 |
| fs_cold | 10.46 | 3.242 | 0.1107 |
| fs_hot | 8.925 | 2.721 | 0.06513 |
| split_a_high | 12.09 | 3.689 | 0.1625 |
| split_lo_high | 8.023 | 3.82 | 0.163 |


### Bench lo_path (lo_minus_3dbm)

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_bp_dc | balun_bn_dc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 3.047 | 74.81 | 20.24 | 15.43 | 4.806 | 56.56 | 55.58 | 45.09 | 45.61 | 44.94 to 49.13 | 51.21 to 55.35 | 1.645 | 1.619 to 1.62 | 25.39 | -0.02881 | 1.202 to 1.265 | 1.139 to 1.226 |
| ff_hot | 2.768 | 73.03 | 36.71 | 27.15 | 9.574 | 43.29 | 42.43 | 34.21 | 34.19 | 51.42 to 53.31 | 46.67 to 48.64 | 2.001 | 1.978 to 1.978 | 23 | -0.01475 | 1.352 to 1.41 | 1.273 to 1.348 |


### Bench two_tone (lo_minus_3dbm)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ss_cold | 14.52 | -2.644 | 0.3522 | 0.07698 | 0.1362 | 0.1071 | 1.833 |
| ff_hot | 14.32 | -1.29 | 0.2065 | 0.1706 | 0.2521 | 0.04734 | 2.184 |


### Bench lo_path (lo_plus_3dbm)

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_bp_dc | balun_bn_dc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 4.721 | 78.92 | 20.45 | 15.62 | 4.83 | 56.43 | 53.97 | 45.97 | 46 | 45.18 to 48.79 | 50.98 to 54.29 | 1.65 | 1.62 to 1.621 | 29.87 | -0.03155 | 1.202 to 1.265 | 1.139 to 1.226 |
| ff_hot | 6.249 | 77.06 | 36.09 | 27.15 | 8.974 | 42.47 | 41.89 | 34.77 | 34.85 | 50.63 to 51.68 | 47.99 to 49.03 | 2.006 | 1.977 to 1.977 | 29.24 | -0.02335 | 1.352 to 1.41 | 1.273 to 1.348 |


### Bench two_tone (lo_plus_3dbm)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ss_cold | 14.54 | -2.628 | 0.3395 | 0.07698 | 0.1358 | 0.1054 | 1.838 |
| ff_hot | 14.33 | -1.276 | 0.2065 | 0.1706 | 0.2505 | 0.04728 | 2.186 |


### Bench two_tone_dcs (two_tone_dcs)

| Corner | iip3_dbm | gain_db |
|---|---|---|
| ff_cold_high | 16.78 | -1.881 |
| ff_cold_high_low_vdd | 14.68 | -2.275 |
| ss_cold_low | **7.324** miss | -2.34 |
| ff_hot_low_vdd | 13.09 | -1.71 |
| ss_hot_low | 13.02 | -2.005 |
| sf_cold | **-7.256** miss | **-14.34** miss |
| sf_hot | 14.22 | -3.114 |
| fs_cold | 12.92 | -2.404 |
| fs_hot | 13.67 | -3.026 |
| split_a_high | 15.32 | -1.938 |
| split_lo_high | 13.67 | -1.964 |

- ss_cold_low: two_tone_dcs.iip3_dbm misses its row
- sf_cold: two_tone_dcs.iip3_dbm misses its row
- sf_cold: two_tone_dcs.gain_db misses its row

### Bench function_dcs (function_dcs)

| Corner | gain_db |
|---|---|
| ff_cold_high | -1.633 |
| ff_cold_high_low_vdd | -1.991 |
| ss_cold_low | -1.871 |
| ff_hot_low_vdd | -1.466 |
| ss_hot_low | -1.758 |
| sf_cold | **-10.49** miss |
| sf_hot | -2.813 |
| fs_cold | -2.091 |
| fs_hot | -2.711 |
| split_a_high | -1.67 |
| split_lo_high | -1.732 |

- sf_cold: function_dcs.gain_db misses its row

### Bench power_down (modes)

| Corner | idd_off_ua | idd_off_a_ua | idd_off_lo_ua |
|---|---|---|---|
| ff_cold_high | 5.79 | 0.0877 | 5.703 |
| ff_cold_high_low_vdd | 5.76 | 0.06569 | 5.694 |
| ss_cold_low | 7.029 | 0.01182 | 7.017 |
| ff_hot_low_vdd | 18.97 | 5.425 | 13.55 |
| ss_hot_low | 7.045 | 0.23 | 6.815 |
| sf_cold | 5.775 | 0.09115 | 5.683 |
| sf_hot | 7.471 | 1.836 | 5.635 |
| fs_cold | 5.719 | 0.03225 | 5.686 |
| fs_hot | 21.5 | 13.95 | 7.548 |
| split_a_high | 5.782 | 0.08775 | 5.694 |
| split_lo_high | 7.1 | 0.2299 | 6.87 |


### Bench wake_up (modes)

| Corner | wake_error_db | gain_woken_db | idd_woken_ma |
|---|---|---|---|
| ff_cold_high | 0.002195 near | -1.698 | 28.52 |
| ff_cold_high_low_vdd | 0.001125 near | -2.068 | 21.4 |
| ss_cold_low | 0.0003198 near | -1.213 | 21.65 |
| ff_hot_low_vdd | 0.0004036 near | -1.462 | 26.48 |
| ss_hot_low | 0.0006679 near | -1.725 | 23.48 |
| sf_cold | 0.001261 near | -2.306 | 17.96 |
| sf_hot | 2.186e-06 near | -2.857 | 19.09 |
| fs_cold | 0.002105 near | -2.148 | 21.71 |
| fs_hot | 0.002594 near | -2.741 | 22.33 |
| split_a_high | 0.002692 near | -1.715 | 26.88 |
| split_lo_high | 0.0002111 near | -1.698 | 25.12 |

- ff_cold_high: wake_up.wake_error_db comes within the guard of its row
- ff_cold_high_low_vdd: wake_up.wake_error_db comes within the guard of its row
- ss_cold_low: wake_up.wake_error_db comes within the guard of its row
- ff_hot_low_vdd: wake_up.wake_error_db comes within the guard of its row
- ss_hot_low: wake_up.wake_error_db comes within the guard of its row
- sf_cold: wake_up.wake_error_db comes within the guard of its row
- sf_hot: wake_up.wake_error_db comes within the guard of its row
- fs_cold: wake_up.wake_error_db comes within the guard of its row
- fs_hot: wake_up.wake_error_db comes within the guard of its row
- split_a_high: wake_up.wake_error_db comes within the guard of its row
- split_lo_high: wake_up.wake_error_db comes within the guard of its row

### Bench lo_path_dcs (lo_path_dcs)

Read from each run folder's post log, nominal at 1615 MHz.

| Corner | skew_ps | duty_p_pct |
|---|---|---|
| ff_cold_high | 3.30 | 48.5 |
| ff_cold_high_low_vdd | 0.89 | 47.2 |
| ss_cold_low | 12.06 | 21.2 |
| ff_hot_low_vdd | 2.74 | 50.6 |
| ss_hot_low | 5.95 | 50.1 |
| sf_cold | phases not complementary | |
| sf_hot | 2.06 | 48.7 |
| fs_cold | 2.29 | 44.2 |
| fs_hot | 2.39 | 48.1 |
| split_a_high | 5.69 | 47.3 |
| split_lo_high | 1.42 | 50.1 |
