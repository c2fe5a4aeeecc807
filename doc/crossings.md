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

The corners are in signoff/crossings/spruce_ring_crossings.toml. `make crossings` ran every table
below in one go (5 min 32 s on 8 cores, 35.0 CPU-minutes):

```
signoff sim signoff/crossings/spruce_ring_crossings.toml two_tone --corner CROSSINGS
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path --corner CROSSINGS
signoff sim signoff/crossings/spruce_ring_crossings.toml function --corner CROSSINGS --at f_rf=902.5e6
signoff sim signoff/crossings/spruce_ring_crossings.toml startup --corner CROSSINGS --at ramp=10n,10u
signoff sim signoff/crossings/spruce_ring_crossings.toml buffer_two_tone --corner CROSSINGS
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path two_tone --corner ss_cold,ff_hot --at lo_dbm=-3
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path two_tone --corner ss_cold,ff_hot --at lo_dbm=3
python3 -m spruce.crossings build/crossings --bench ...
```

## Findings

These runs are on the design with the 15 mA IF buffer (300 ohm terminations, 58 ohm and 4 pF
low-pass) and the neutralised last LO stage, on the extracted quad. Each crossing is judged against
the specification's rows and the project's own rows of signoff/spruce_ring.toml (iip3_margin at
+13.5 dBm, gain_margin at -4.5 dB, lo_overshoot at 30 mV, lo_rise_p and lo_rise_n at 60 ps).

- No crossing misses a row of the specification or comes within its guard. The least IIP3 is
  +12.56 dBm (ff_hot_low_vdd), the least gain -3.18 dB (sf_hot), the largest skew in any sample
  5.31 ps (ss_cold_low) and the least isolation 76.5 dB (split_lo_high).
- Three crossings fall under the project's 13.5 dBm: ff_hot_low_vdd (+12.56 dBm), ss_hot_low
  (+12.73 dBm) and split_lo_high (+12.99 dBm), and sf_hot and fs_hot come within 0.5 dB of it. All
  three have low resistors and 85 C, where the pair runs at its largest Vov (0.15 V) and the bleed
  sources nearly leave saturation. They are listed in signoff/pending (crossing_iip3_margin) rather
  than kept as corners, because CI would then fail the margin row there.
- The gates overshoot their settled level by at most 27.7 mV at every crossing with the LO at
  0 dBm. With the LO at +3 dBm the worst sample at ff_hot reaches 34.2 mV (signoff/pending,
  lo_overshoot_high_lo).
- Rising edges stay at or under 59.1 ps except at ss_hot_low, where lo_p rises in 60.3 ps nominal
  and 60.6 ps in the worst sample (signoff/pending, lo_edge_time).
- The gates sit at 2.00 V at ff_cold_high and split_lo_high, where vddlo is 1.98 V, and a switch
  sees up to 2.19 V from gate to its lower channel terminal during the two-tone run. Both lie above
  the 1.95 V of the kit's model range whatever the driver does (doc/datasheet.md).
- Both supply splits work: duty 49.0 to 51.3% and skew at most 3.92 ps at split_a_high, 47.8 to
  52.2% and 1.01 ps at split_lo_high.
- The LO at -3 and +3 dBm moves the IIP3 by at most 0.1 dB at ss_cold and ff_hot, and the worst
  skew sample to 3.37 ps (ff_hot, +3 dBm).
- The IF pair keeps 0.137 V above Vdsat at the two-tone peak at ff_hot_low_vdd and 0.146 V at
  fs_hot, under the 0.15 V of the plan; the bleed sources keep 0.010 V at ss_hot_low and 0.012 V
  at split_lo_high, and the tail 0.117 V there (signoff/pending). The vcm_if replica source in
  sr_bias keeps 0.027 V above Vdsat at fs_hot (a .op of the bias and buffer at that corner).
- The buffer alone (buffer_two_tone, two tones from 100 ohm a side at -12.5 dBm) reads +7.5 to
  +12.1 dBm at its own input. The 300 ohm terminations put more of the source's voltage on the
  gates than the bench's level was chosen for, so its pair headroom falls to 0.06 V at
  ff_hot_low_vdd; the whole circuit at the same crossing keeps 0.137 V.

## Skew over thirty mismatch samples

The worst of the eight fixed-seed samples is now largest at the crossing ss_cold_low (5.31 ps; the
locked corners reach at most 2.68 ps at ss_cold). `make skew30 SKEW_CORNER=ss_cold_low` ran thirty
samples there on the extracted quad:

```
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path --corner ss_cold_low --samples 30
```

| LO | Samples | Mean skew | Sigma | Worst sample | Least isolation |
|---|---|---|---|---|---|
| 0 dBm | 30 | 4.44 ps | 0.91 ps | 6.23 ps (sample 17) | 74.6 dB |

The mean and sigma are taken over the thirty samples' figures in signoff's spec/values.csv. The
worst sample lies 2.0 sigma above the mean, well inside the 15 ps limit. The nominal offset at
ss_cold_low is -3.9 ps, so most of the skew there is systematic.

## Tables

The tables below were written by `python3 -m spruce.crossings` from the run folders of that
`make crossings` run. Each figure is the worst over the eight mismatch samples and the nominal run
(least or greatest as marked by the row it belongs to), or the range where no side is worse.
Headroom figures are the least over the two-tone window. `miss` or `near` marks a figure outside a
row's limit or within the guard of it, counting the project's rows as well as the specification's.

### Bench two_tone (two_tone)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ff_cold_high | 16.72 | -1.966 | 0.2286 | 0.09378 | 0.2693 | 0.1801 | 2.185 |
| ff_cold_high_low_vdd | 14.91 | -2.371 | 0.1748 | 0.0781 | 0.1735 | 0.1575 | 1.832 |
| ss_cold_low | 14 | -1.475 | 0.3561 | 0.0897 | 0.1225 | 0.05178 | 1.83 |
| ff_hot_low_vdd | **12.56** miss | -1.739 | 0.1371 | 0.154 | 0.149 | 0.02791 | 1.827 |
| ss_hot_low | **12.73** miss | -2.006 | 0.2546 | 0.1524 | 0.1174 | 0.01016 | 1.837 |
| sf_cold | 14.84 | -2.62 | 0.3566 | 0.0691 | 0.1389 | 0.1065 | 1.84 |
| sf_hot | 14 near | -3.182 | 0.2821 | 0.1262 | 0.1415 | 0.05232 | 1.842 |
| fs_cold | 14.6 | -2.459 | 0.1814 | 0.08616 | 0.1617 | 0.1453 | 1.838 |
| fs_hot | 13.66 near | -3.068 | 0.1462 | 0.1432 | 0.1557 | 0.0764 | 1.84 |
| split_a_high | 16.35 | -1.995 | 0.2354 | 0.09378 | 0.2692 | 0.1839 | 1.83 |
| split_lo_high | **12.99** miss | -1.969 | 0.2529 | 0.1524 | 0.1174 | 0.01176 | 2.188 |

- ff_hot_low_vdd: two_tone.iip3_dbm misses its row
- ss_hot_low: two_tone.iip3_dbm misses its row
- sf_hot: two_tone.iip3_dbm comes within the guard of its row
- fs_hot: two_tone.iip3_dbm comes within the guard of its row
- split_lo_high: two_tone.iip3_dbm misses its row

### Bench lo_path (lo_path)

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_high | 0.5821 | 78.63 | 28.62 | 22.5 | 6.174 | 36.88 | 37.25 | 26.26 | 26.46 | 50.35 to 51.67 | 48.24 to 49.6 | 2.003 | 1.978 to 1.978 | 25.43 | -0.02614 | 1.641 to 1.857 | 1.822 to 2.043 |
| ff_cold_high_low_vdd | 3.066 | 81.53 | 21.66 | 17.26 | 4.456 | 44.96 | 45.4 | 31.67 | 32.09 | 50.19 to 50.81 | 49.44 to 50.22 | 1.641 | 1.619 to 1.619 | 21.6 | -0.01884 | 1.193 to 1.387 | 1.306 to 1.507 |
| ss_cold_low | 5.315 | 76.68 | 22.04 | 17.59 | 4.514 | 58.15 | 56.87 | 44.41 | 45.36 | 49.85 to 50.79 | 49.65 to 50.67 | 1.643 | 1.621 to 1.622 | 21.48 | -0.03066 | 1.203 to 1.398 | 1.321 to 1.537 |
| ff_hot_low_vdd | 2.657 | 78.03 | 26.16 | 20.57 | 5.584 | 52.2 | 51.85 | 40.35 | 40.7 | 50.67 to 52.21 | 47.97 to 49.57 | 1.641 | 1.618 to 1.618 | 23.71 | -0.006914 | 1.486 to 1.638 | 1.62 to 1.786 |
| ss_hot_low | 4.903 | 77.38 | 23.23 | 18.09 | 5.192 | **60.62** miss | 59.09 near | 47.48 | 47.73 | 50.87 to 52.27 | 48.19 to 49.6 | 1.638 | 1.619 to 1.619 | 18.98 | -0.008232 | 1.269 to 1.4 | 1.399 to 1.558 |
| sf_cold | 2.904 | 79.59 | 18.48 | 14.3 | 4.228 | 56 | 54.84 | 43.05 | 43.78 | 48.48 to 50.21 | 49.86 to 51.8 | 1.647 | 1.62 to 1.621 | 26.75 | -0.03321 | 0.911 to 1.107 | 0.9827 to 1.187 |
| sf_hot | 1.481 | 80.54 | 19.08 | 14.27 | 4.864 | 55.83 | 55.29 | 44.18 | 44.42 | 50.13 to 50.95 | 49.06 to 49.94 | 1.64 | 1.619 to 1.619 | 20.34 | -0.01159 | 0.9758 to 1.12 | 1.051 to 1.204 |
| fs_cold | 1.387 | 79.39 | 21.84 | 17.45 | 4.453 | 47.34 | 47.83 | 37.6 | 38.28 | 49.82 to 50.4 | 49.48 to 50.21 | 1.646 | 1.62 to 1.62 | 26.1 | -0.01944 | 1.291 to 1.464 | 1.446 to 1.631 |
| fs_hot | 2.042 | 80.37 | 22.1 | 17.02 | 5.084 | 54.33 | 53.8 | 43.53 | 43.73 | 50.59 to 51.57 | 48.54 to 49.57 | 1.647 | 1.619 to 1.619 | 27.69 | -0.007342 | 1.304 to 1.42 | 1.458 to 1.593 |
| split_a_high | 3.923 | 81.03 | 27.09 | 22.5 | 4.647 | 45.47 | 45.07 | 31.75 | 31.89 | 50.48 to 51.32 | 49.02 to 49.87 | 1.637 | 1.618 to 1.619 | 18.56 | -0.01953 | 1.641 to 1.857 | 1.822 to 2.043 |
| split_lo_high | 1.007 | 76.51 | 24.75 | 18.09 | 6.731 | 47.94 | 47.66 | 39.27 | 39.57 | 50.62 to 52.18 | 47.79 to 49.41 | 2.005 | 1.978 to 1.979 | 26.72 | -0.008266 | 1.269 to 1.4 | 1.399 to 1.558 |

- ss_hot_low: lo_path.rise_p_ps misses its row
- ss_hot_low: lo_path.rise_n_ps comes within the guard of its row

### Bench function (function)

| Corner | gain_db |
|---|---|
| ff_cold_high | -1.695 |
| ff_cold_high_low_vdd | -2.075 |
| ss_cold_low | -1.227 |
| ff_hot_low_vdd | -1.465 |
| ss_hot_low | -1.731 |
| sf_cold | -2.317 |
| sf_hot | -2.862 |
| fs_cold | -2.157 |
| fs_hot | -2.742 |
| split_a_high | -1.718 |
| split_lo_high | -1.704 |


### Bench startup (startup)

| Corner | ratio | leg_pct |
|---|---|---|
| ff_cold_high | 1 to 1 | 1.655e-09 |
| ff_cold_high_low_vdd | 0.9999 to 1 | 1.585e-09 |
| ss_cold_low | 1 to 1 | 1.743e-10 |
| ff_hot_low_vdd | 1 to 1 | 3.952e-06 |
| ss_hot_low | 0.9999 to 1 | 1.21e-06 |
| sf_cold | 1 to 1 | 2.562e-09 |
| sf_hot | 1 to 1 | 8.857e-06 |
| fs_cold | 1 to 1 | 1.728e-10 |
| fs_hot | 1 to 1 | 1.47e-06 |
| split_a_high | 1 to 1 | 1.659e-09 |
| split_lo_high | 1 to 1 | 1.21e-06 |


### Bench buffer_two_tone (buffer_two_tone)

| Corner | iip3_dbm | gain_db | pair_headroom_v |
|---|---|---|---|
| ff_cold_high | 12.08 | 3.689 | 0.1615 |
| ff_cold_high_low_vdd | 10.24 | 3.286 | 0.1023 |
| ss_cold_low | 9.354 | 4.252 | 0.2774 |
| ff_hot_low_vdd | 7.46 | 3.993 | 0.06193 |
| ss_hot_low | 8.01 | 3.817 | 0.1682 |
| sf_cold | 10.51 | 3.04 | 0.2823 |
| sf_hot | 9.522 | 2.558 | 0.2042 |
| fs_cold | 10.47 | 3.242 | 0.1112 |
| fs_hot | 8.961 | 2.722 | 0.06699 |
| split_a_high | 12.08 | 3.689 | 0.1615 |
| split_lo_high | 8.01 | 3.817 | 0.1682 |


### Bench lo_path (lo_minus_3dbm)

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 3.184 | 76.35 | 18.78 | 14.57 | 4.255 | 56.97 | 56.49 | 44.94 | 45.88 | 47.76 to 49.85 | 50.3 to 52.69 | 1.645 | 1.62 to 1.621 | 24.48 | -0.03045 | 1.012 to 1.192 | 1.12 to 1.312 |
| ff_hot | 1.7 | 73.72 | 34.21 | 26.03 | 8.174 | 42.84 | 42.38 | 34.95 | 35.05 | 51.13 to 53.35 | 46.51 to 48.76 | 2.004 | 1.978 to 1.978 | 26.03 | -0.01307 | 1.942 to 2.123 | 2.127 to 2.317 |


### Bench two_tone (lo_minus_3dbm)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ss_cold | 14.58 | -2.647 | 0.3463 | 0.07695 | 0.1358 | 0.1048 | 1.836 |
| ff_hot | 14.27 | -1.292 | 0.2051 | 0.1705 | 0.2478 | 0.04177 | 2.182 |


### Bench lo_path (lo_plus_3dbm)

| Corner | skew_ps | isolation_db | idd_ma | idd_a_ma | idd_lo_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_plateau_v | lo_overshoot_mv | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 2.135 | 80.8 | 18.99 | 14.76 | 4.277 | 57.29 | 55.39 | 45.84 | 46.52 | 47.5 to 49.64 | 50.1 to 52.47 | 1.649 | 1.621 to 1.621 | 28.12 | -0.03175 | 1.012 to 1.192 | 1.12 to 1.312 |
| ff_hot | 3.365 | 77.81 | 33.85 | 26.02 | 7.829 | 42.19 | 42.24 | 35.2 | 35.43 | 50.62 to 51.72 | 47.92 to 49.08 | 2.01 | 1.975 to 1.976 | **34.16** miss | -0.01787 | 1.942 to 2.123 | 2.127 to 2.317 |

- ff_hot: lo_path.lo_overshoot_mv misses its row

### Bench two_tone (lo_plus_3dbm)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v | switch_gate_channel_max_v |
|---|---|---|---|---|---|---|---|
| ss_cold | 14.76 | -2.633 | 0.3482 | 0.07695 | 0.1352 | 0.1037 | 1.845 |
| ff_hot | 14.35 | -1.278 | 0.2081 | 0.1705 | 0.2466 | 0.04334 | 2.178 |
