# Crossings

The four locked corners do not reach every combination that the specification's ranges allow, so
we run the whole circuit once more at the crossings of process, supply, temperature and passives
listed below. They run outside CI, with the same benches as the locked rows, on the extracted quad
(Magic's netlist with its fingers joined) and the other blocks' schematics. lo_path runs with the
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
da41257 ran every table below in one go, in about 25 minutes beside a whole signoff run on the same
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
have no rows in this configuration, so they run nominal. At the two crossings with the largest
nominal skew at 1615 MHz we ran the eight samples as well:

```
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path_dcs --corner ss_hot_low,split_a_high --samples 8
```

## Findings

These runs are on the design with the power-down devices and the driver's 1.5 mA limiter, on the
extracted quad. Each crossing is judged against the specification's rows and the project's own rows
of signoff/spruce_ring.toml (iip3_margin at +13.5 dBm, gain_margin at -4.5 dB, lo_overshoot at
30 mV, lo_rise_p and lo_rise_n at 60 ps, wake_up at 0.5 dB).

- No crossing misses a row of the specification or comes within its guard. The least IIP3 is
  +12.44 dBm (ss_hot_low), the least gain -3.18 dB (sf_hot), the largest skew in any sample
  5.42 ps (ss_cold_low) and the least isolation 75.4 dB (ss_cold_low).
- Three crossings fall under the project's 13.5 dBm: ss_hot_low (+12.44 dBm), ff_hot_low_vdd
  (+12.53 dBm) and split_lo_high (+13.00 dBm), and ss_cold_low and fs_hot come within 0.5 dB of it.
  All three have low resistors and 85 C, where the pair runs at its largest Vov (0.15 V) and the
  bleed sources nearly leave saturation. They stay in signoff/pending (crossing_iip3_margin) rather
  than kept as corners, because CI would then fail the margin row there.
- The gates overshoot their settled level by at most 29.3 mV at every crossing with the LO at
  0 dBm. With the LO at +3 dBm the worst sample at ff_hot reaches 36.7 mV (signoff/pending,
  lo_overshoot_high_lo).
- Rising edges stay at or under 58.2 ps except at ss_hot_low, where lo_p rises in 60.5 ps nominal
  and 60.7 ps in the worst sample (signoff/pending, lo_edge_time).
- In DCS1800 the least IIP3 is +13.25 dBm (ss_hot_low) and the least gain -3.11 dB (sf_hot). The
  nominal skew at 1615 MHz reaches 5.35 ps at ss_hot_low and 4.62 ps at split_a_high, and their
  eight samples give 4.48 to 5.70 ps and 3.82 to 5.05 ps, under the 6.9 ps of the row held at
  ss_cold and ff_hot. lo_p rises in 62.0 ps at ss_hot_low at 1615 MHz, where no row holds the rise.
- The power-down current stays at or under 21.2 uA (fs_hot), and both supply splits give 5.5 uA
  (split_a_high) and 7.2 uA (split_lo_high), so with en low neither the en buffer nor the level
  shifter draws crowbar current with vdda and vddlo 0.36 V apart either way. With en high the level
  shifter is a cross-coupled pair with no inverter across the domains, and no bench separates its
  current from the rest. The wake-up lands within 0.003 dB of the settled gain
  at every crossing. The wake-up row's 0.5 dB limit equals the tool's 0.5 dB guard, so every
  wake-up figure below is marked near.
- The gates sit at 2.00 V at ff_cold_high and split_lo_high, where vddlo is 1.98 V, and a switch
  sees up to 2.19 V from gate to its lower channel terminal during the two-tone run. Both lie above
  the 1.95 V of the kit's model range whatever the driver does (doc/datasheet.md).
- The LO at -3 and +3 dBm moves the IIP3 by at most 0.1 dB at ss_cold and ff_hot, and the worst
  skew sample to 5.84 ps (ff_hot, +3 dBm).
- The IF pair keeps 0.132 V above Vdsat at the two-tone peak at ff_hot_low_vdd and 0.144 V at
  fs_hot, under the 0.15 V of the plan. The bleed sources keep 0.011 V at ss_hot_low and 0.013 V at
  split_lo_high, and the tail 0.121 V there (signoff/pending).
- The buffer alone (buffer_two_tone, two tones from 100 ohm a side at -12.5 dBm) reads +7.4 to
  +12.1 dBm at its own input. Its pair headroom falls to 0.06 V at ff_hot_low_vdd, where the whole
  circuit keeps 0.132 V.

## Skew over thirty mismatch samples

The worst of the eight fixed-seed samples at 745 MHz is largest at the crossing ss_cold_low (5.42 ps;
the locked corners reach at most 3.45 ps at ss_hot). `make skew30 SKEW_CORNER=ss_cold_low` at commit
da41257 ran thirty samples there on the extracted quad:

```
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path --corner ss_cold_low --samples 30
```

| LO | Samples | Mean skew | Sigma | Worst sample | Least isolation |
|---|---|---|---|---|---|
| 0 dBm | 30 | 5.00 ps | 0.92 ps | 7.31 ps (sample 20) | 75.2 dB |

The mean and sigma are taken over the thirty samples' figures in signoff's spec/values.csv. The
worst sample lies 2.5 sigma above the mean, inside the 15 ps limit. The nominal offset at
ss_cold_low is -4.9 ps, so most of the skew there is systematic.

## Tables

The tables below were written by `python3 -m spruce.crossings` from the run folders of that
`make crossings` run. Each figure is the worst over the eight mismatch samples and the nominal run
(least or greatest as marked by the row it belongs to), or the range where no side is worse.
Headroom figures are the least over the two-tone window. `miss` or `near` marks a figure outside a
row's limit or within the guard of it, counting the project's rows as well as the specification's.

### Bench two_tone (two_tone)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ff_cold_high | 16.73 | -1.967 | 0.2323 | 0.09376 | 0.2687 | 0.1811 | 2.185 |
| ff_cold_high_low_vdd | 14.83 | -2.374 | 0.1728 | 0.0781 | 0.1735 | 0.1557 | 1.828 |
| ss_cold_low | 13.61 near | -1.477 | 0.3559 | 0.08977 | 0.1244 | 0.04946 | 1.832 |
| ff_hot_low_vdd | **12.53** miss | -1.74 | 0.132 | 0.1541 | 0.1521 | 0.02904 | 1.826 |
| ss_hot_low | **12.44** miss | -2.005 | 0.2466 | 0.1525 | 0.121 | 0.01051 | 1.837 |
| sf_cold | 14.76 | -2.619 | 0.3534 | 0.0691 | 0.1389 | 0.1051 | 1.838 |
| sf_hot | 14.01 | -3.184 | 0.2833 | 0.1262 | 0.1429 | 0.05467 | 1.84 |
| fs_cold | 14.57 | -2.471 | 0.1858 | 0.08617 | 0.1621 | 0.1483 | 1.835 |
| fs_hot | 13.54 near | -3.075 | 0.1444 | 0.1432 | 0.1571 | 0.07799 | 1.838 |
| split_a_high | 16.23 | -1.997 | 0.2341 | 0.09376 | 0.2685 | 0.1816 | 1.829 |
| split_lo_high | **13** miss | -1.968 | 0.2462 | 0.1525 | 0.121 | 0.01258 | 2.186 |

- ss_cold_low: two_tone.iip3_dbm comes within the guard of its row
- ff_hot_low_vdd: two_tone.iip3_dbm misses its row
- ss_hot_low: two_tone.iip3_dbm misses its row
- fs_hot: two_tone.iip3_dbm comes within the guard of its row
- split_lo_high: two_tone.iip3_dbm misses its row

### Bench lo_path (lo_path)

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_high | 0.6829 | 80.42 | 30.08 | 23.53 | 6.548 | 36.94 | 37.17 | 26.24 | 26.38 | 50.92 to 51.61 | 48.42 to 49.16 | 2.002 | 1.977 to 1.977 | 24.52 | -0.02708 | 1.644 to 1.837 | 1.821 to 2.047 |
| ff_cold_high_low_vdd | 3.643 | 80.74 | 22.86 | 18.11 | 4.757 | 45.11 | 45.47 | 31.41 | 31.99 | 50.45 to 50.99 | 49.35 to 49.99 | 1.639 | 1.618 to 1.619 | 20.34 | -0.01898 | 1.195 to 1.372 | 1.307 to 1.512 |
| ss_cold_low | 5.421 | 75.36 | 23.47 | 18.55 | 4.915 | 58.16 | 56.81 | 44.25 | 44.8 | 50.13 to 51.18 | 49.46 to 50.45 | 1.641 | 1.62 to 1.621 | 20.64 | -0.02926 | 1.204 to 1.38 | 1.323 to 1.541 |
| ff_hot_low_vdd | 2.53 | 76.94 | 27.45 | 21.38 | 6.068 | 52.07 | 51.91 | 40.39 | 40.72 | 51.04 to 51.66 | 48.48 to 49.26 | 1.641 | 1.617 to 1.618 | 24.07 | -0.00717 | 1.488 to 1.622 | 1.62 to 1.789 |
| ss_hot_low | 4.96 | 76.26 | 24.59 | 18.91 | 5.684 | **60.7** miss | 59.06 near | 47.44 | 47.59 | 51 to 51.78 | 48.68 to 49.53 | 1.637 | 1.619 to 1.619 | 18.37 | -0.008372 | 1.27 to 1.387 | 1.399 to 1.561 |
| sf_cold | 2.142 | 78.55 | 19.59 | 15.11 | 4.48 | 55.63 | 54.88 | 43.24 | 43.71 | 49.33 to 50.33 | 49.84 to 50.78 | 1.647 | 1.62 to 1.62 | 27.45 | -0.03166 | 0.9121 to 1.091 | 0.9842 to 1.192 |
| sf_hot | 2.331 | 79.97 | 20.19 | 14.95 | 5.235 | 56.15 | 55.52 | 43.85 | 44.17 | 50.39 to 50.87 | 49.29 to 49.78 | 1.639 | 1.619 to 1.619 | 19.73 | -0.0118 | 0.977 to 1.108 | 1.052 to 1.208 |
| fs_cold | 3.058 | 79.09 | 23.05 | 18.28 | 4.771 | 48.18 | 48.21 | 36.93 | 37.68 | 50.16 to 50.88 | 49.46 to 50.04 | 1.641 | 1.619 to 1.619 | 21.91 | -0.01607 | 1.293 to 1.449 | 1.447 to 1.635 |
| fs_hot | 3.8 | 80 | 23.07 | 17.69 | 5.386 | 55.12 | 54.51 | 43.23 | 43.52 | 50.98 to 51.5 | 48.78 to 49.4 | 1.648 | 1.618 to 1.618 | 29.3 | -0.005463 | 1.306 to 1.409 | 1.458 to 1.596 |
| split_a_high | 4.516 | 80.29 | 28.56 | 23.53 | 5.031 | 45.44 | 45.19 | 31.56 | 31.75 | 50.75 to 51.39 | 49.03 to 49.64 | 1.636 | 1.618 to 1.618 | 17.65 | -0.01977 | 1.644 to 1.837 | 1.821 to 2.047 |
| split_lo_high | 1.233 | 76 | 26.21 | 18.91 | 7.299 | 47.98 | 47.77 | 39.25 | 39.54 | 51.1 to 51.79 | 48.2 to 49.02 | 2.005 | 1.978 to 1.978 | 26.79 | -0.009146 | 1.27 to 1.387 | 1.399 to 1.561 |

- ss_hot_low: lo_path.rise_p_ps misses its row
- ss_hot_low: lo_path.rise_n_ps comes within the guard of its row

### Bench function (function)

| Corner | gain_db |
|---|---|
| ff_cold_high | -1.696 |
| ff_cold_high_low_vdd | -2.077 |
| ss_cold_low | -1.231 |
| ff_hot_low_vdd | -1.465 |
| ss_hot_low | -1.731 |
| sf_cold | -2.318 |
| sf_hot | -2.864 |
| fs_cold | -2.17 |
| fs_hot | -2.749 |
| split_a_high | -1.72 |
| split_lo_high | -1.702 |


### Bench startup (startup)

| Corner | ratio | leg_pct |
|---|---|---|
| ff_cold_high | 1 to 1 | 1.655e-09 |
| ff_cold_high_low_vdd | 1 to 1 | 1.585e-09 |
| ss_cold_low | 1 to 1 | 1.743e-10 |
| ff_hot_low_vdd | 1 to 1 | 3.952e-06 |
| ss_hot_low | 1 to 1 | 1.21e-06 |
| sf_cold | 1 to 1 | 2.564e-09 |
| sf_hot | 1 to 1 | 8.874e-06 |
| fs_cold | 0.9999 to 1 | 1.728e-10 |
| fs_hot | 1 to 1 | 1.472e-06 |
| split_a_high | 0.9999 to 1 | 1.655e-09 |
| split_lo_high | 1 to 1 | 1.212e-06 |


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

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 3.221 | 75.36 | 19.91 | 15.38 | 4.533 | 56.89 | 56.51 | 44.88 | 45.62 | 49.27 to 50.38 | 49.97 to 50.99 | 1.645 | 1.62 to 1.621 | 24.03 | -0.02925 | 1.013 to 1.177 | 1.121 to 1.316 |
| ff_hot | 1.455 | 73.28 | 36.14 | 26.97 | 9.167 | 43.03 | 42.5 | 34.86 | 34.96 | 51.55 to 52.24 | 47.73 to 48.49 | 2.003 | 1.977 to 1.977 | 25.45 | -0.01268 | 1.944 to 2.104 | 2.126 to 2.32 |


### Bench two_tone (lo_minus_3dbm)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ss_cold | 14.63 | -2.647 | 0.3505 | 0.07698 | 0.1365 | 0.1051 | 1.838 |
| ff_hot | 14.01 | -1.293 | 0.199 | 0.1706 | 0.2521 | 0.04326 | 2.182 |


### Bench lo_path (lo_plus_3dbm)

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 2.093 | 79.59 | 20.11 | 15.56 | 4.549 | 56.49 | 55.7 | 45.92 | 46.43 | 48.91 to 50.03 | 49.86 to 50.91 | 1.649 | 1.619 to 1.62 | 28.97 | -0.0292 | 1.013 to 1.177 | 1.121 to 1.316 |
| ff_hot | 5.844 | 77.92 | 35.54 | 26.96 | 8.58 | 42.19 | 42.22 | 35.71 | 35.74 | 50.71 to 51.09 | 48.43 to 49.01 | 2.012 | 1.975 to 1.976 | **36.71** miss | -0.02482 | 1.944 to 2.104 | 2.126 to 2.32 |

- ff_hot: lo_path.lo_overshoot_mv misses its row

### Bench two_tone (lo_plus_3dbm)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ss_cold | 14.58 | -2.634 | 0.3441 | 0.07698 | 0.1358 | 0.1015 | 1.843 |
| ff_hot | 14.13 | -1.279 | 0.2023 | 0.1706 | 0.2506 | 0.04497 | 2.178 |


### Bench two_tone_dcs (two_tone_dcs)

| Corner | iip3_dbm | gain_db |
|---|---|---|
| ff_cold_high | 17.16 | -1.884 |
| ff_cold_high_low_vdd | 15.25 | -2.272 |
| ss_cold_low | 14.14 | -1.43 |
| ff_hot_low_vdd | 13.28 | -1.712 |
| ss_hot_low | 13.25 | -2.002 |
| sf_cold | 15.05 | -2.529 |
| sf_hot | 14.33 | -3.111 |
| fs_cold | 14.94 | -2.369 |
| fs_hot | 14.01 | -3.018 |
| split_a_high | 16.6 | -1.91 |
| split_lo_high | 13.86 | -1.981 |


### Bench function_dcs (function_dcs)

| Corner | gain_db |
|---|---|
| ff_cold_high | -1.642 |
| ff_cold_high_low_vdd | -1.999 |
| ss_cold_low | -1.207 |
| ff_hot_low_vdd | -1.472 |
| ss_hot_low | -1.755 |
| sf_cold | -2.245 |
| sf_hot | -2.813 |
| fs_cold | -2.082 |
| fs_hot | -2.714 |
| split_a_high | -1.655 |
| split_lo_high | -1.753 |


### Bench lo_path_dcs (lo_path_dcs)

| Corner | skew_ps | isolation_db | idd_ma | idd_lo_ma | duty_p_pct | duty_n_pct | rise_p_ps | rise_n_ps |
|---|---|---|---|---|---|---|---|---|
| ff_cold_high | 0.8923 | 83.05 | 33.56 | 11.95 | 50.32 to 50.32 | 49.42 to 49.42 | 36.76 | 37.18 |
| ff_cold_high_low_vdd | 1.703 | 84.33 | 25.34 | 8.89 | 49.54 to 49.54 | 50.85 to 50.85 | 45.37 | 44.25 |
| ss_cold_low | 3.568 | 79.81 | 25.46 | 8.878 | 49.1 to 49.1 | 51.92 to 51.92 | 57.36 | 55.13 |
| ff_hot_low_vdd | 3.028 | 81.19 | 30.72 | 10.61 | 51.16 to 51.16 | 49.76 to 49.76 | 53.54 | 51.12 |
| ss_hot_low | 5.351 | 81.13 | 27.58 | 10.01 | 51.12 to 51.12 | 50.49 to 50.49 | 61.97 | 58.07 |
| sf_cold | 1.342 | 83.53 | 21.83 | 8.515 | 47.93 to 47.93 | 52.42 to 52.42 | 55.42 | 53.27 |
| sf_hot | 1.892 | 84.6 | 23.25 | 9.556 | 50.13 to 50.13 | 50.44 to 50.44 | 56.8 | 54.16 |
| fs_cold | 0.9265 | 82.5 | 25.63 | 8.889 | 48.61 to 48.61 | 51.3 to 51.3 | 47.55 | 46.63 |
| fs_hot | 2.887 | 84.21 | 26.58 | 9.925 | 50.07 to 50.07 | 50.73 to 50.73 | 55.67 | 53.11 |
| split_a_high | 4.622 | 85 | 30.76 | 9.149 | 49.88 to 49.88 | 51.39 to 51.39 | 46.39 | 44.5 |
| split_lo_high | 0.392 | 79.43 | 30.39 | 12.83 | 50.98 to 50.98 | 49.14 to 49.14 | 48.44 | 46.66 |


### Bench power_down (modes)

| Corner | idd_off_ua | idd_off_a_ua | idd_off_lo_ua |
|---|---|---|---|
| ff_cold_high | 5.494 | 0.06545 | 5.429 |
| ff_cold_high_low_vdd | 5.463 | 0.04225 | 5.42 |
| ss_cold_low | 7.143 | -0.01016 | 7.153 |
| ff_hot_low_vdd | 19.06 | 5.432 | 13.62 |
| ss_hot_low | 7.104 | 0.2134 | 6.891 |
| sf_cold | 5.478 | 0.06928 | 5.409 |
| sf_hot | 7.212 | 1.88 | 5.331 |
| fs_cold | 5.418 | 0.006055 | 5.412 |
| fs_hot | 21.18 | 13.94 | 7.244 |
| split_a_high | 5.486 | 0.06552 | 5.42 |
| split_lo_high | 7.159 | 0.2133 | 6.945 |


### Bench wake_up (modes)

| Corner | wake_error_db | gain_woken_db | idd_woken_ma |
|---|---|---|---|
| ff_cold_high | 0.0008496 near | -1.698 | 27.92 |
| ff_cold_high_low_vdd | 0.0007029 near | -2.078 | 20.99 |
| ss_cold_low | 0.0006667 near | -1.231 | 21.26 |
| ff_hot_low_vdd | 0.0001077 near | -1.466 | 26.07 |
| ss_hot_low | 0.000239 near | -1.732 | 23.12 |
| sf_cold | 0.0006035 near | -2.318 | 17.58 |
| sf_hot | 0.000432 near | -2.865 | 18.74 |
| fs_cold | 0.002165 near | -2.172 | 21.3 |
| fs_hot | 0.002153 near | -2.752 | 21.94 |
| split_a_high | 0.001321 near | -1.722 | 26.42 |
| split_lo_high | 0.0001048 near | -1.704 | 24.67 |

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
