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
below in one go (about 15 minutes on 7 cores):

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

- No crossing misses a row or comes within the guard of one (0.5 dB for dB rows, 1 ps for skew,
  0.005 for the start-up ratio). The least IIP3 is +13.79 dBm (fs_hot), the least gain -3.80 dB
  (fs_hot), the largest skew in any sample 4.82 ps (ss_cold_low) and the least isolation 74.1 dB
  (ss_cold_low).
- sf_cold gave the least IIP3 of all crossings before the IF pair's bias was changed to hold its
  current over temperature: +10.54 dBm on the schematic, 0.54 dB above the limit. It now gives
  +15.03 dBm. Because no locked corner is skewed or reaches it, sf_cold is kept as a corner of
  signoff/spruce_ring.toml and CI runs every row there.
- Both supply splits work. With vdda 1.98 V and vddlo 1.62 V (split_a_high) the balun's outputs sit
  above the limiter's supply, and the limiter's outputs still reach the slicers through their
  coupling capacitors: duty 49.0 to 51.0%, skew at most 1.61 ps. split_lo_high reads 48.2 to 51.8%
  and 0.95 ps.
- The LO at -3 and +3 dBm moves the IIP3 by less than 0.1 dB at ss_cold and ff_hot, and the
  worst skew sample to 7.28 ps (ss_cold, +3 dBm).
- Rising edges at the quad gates reach 66.8 ps at ss_cold_low, 65.2 ps at ss_hot_low and 61.0 ps at
  sf_cold, against the 60 ps the plan assumes. This stays open in signoff/pending (lo_edge_time).
- The gates peak at 2.06 V at ff_cold_high and split_lo_high, where vddlo is 1.98 V. This stays
  open in signoff/pending (lo_gate_overshoot).
- The IF tail keeps only 0.114 V above Vdsat at ss_hot_low and split_lo_high, and the bleed source
  0.115 V. The pair itself keeps at least 0.185 V (fs_hot).
- The buffer alone (buffer_two_tone, from 100 ohm a side at 160 and 180 MHz) reads +10.1 dBm at
  its own input at fs_hot, which refers to about +14.7 dBm at the RF terminals through the 4.6 dB
  in front of it. The whole circuit reads +13.79 dBm there.

## Skew over thirty mismatch samples

The worst of the eight fixed-seed samples was largest at ss_cold (6.39 ps with the LO at 0 dBm and
7.28 ps with it at +3 dBm; no crossing came above 4.82 ps). `make skew30` ran thirty samples
there on the extracted quad, and the same bench was run once more with the LO at +3 dBm:

```
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path --corner ss_cold --samples 30
signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path --corner ss_cold --samples 30 --at lo_dbm=3
```

| LO | Samples | Mean skew | Sigma | Worst sample | Least isolation |
|---|---|---|---|---|---|
| 0 dBm | 30 | 3.13 ps | 1.75 ps | 6.62 ps (sample 27) | 74.2 dB |
| +3 dBm | 30 | 3.95 ps | 1.66 ps | 7.28 ps (sample 1) | 75.6 dB |

The mean and sigma are taken over the thirty samples' figures in signoff's spec/values.csv. The
worst sample of thirty lies 2.0 and 2.0 sigma above the mean, well inside the 15 ps limit, so the
eight-sample row at ss_cold is not sitting on a lucky draw.

## Tables

The tables below were written by `python3 -m spruce.crossings` from the run folders of that
`make crossings` run. Each figure is the worst over the eight mismatch samples and the nominal run
(least or greatest as marked by the row it belongs to), or the range where no side is worse.
Headroom figures are the least over the two-tone window. `miss` or `near` would mark a figure
outside its row's limit or within the guard of it.

### Bench two_tone (two_tone)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v |
|---|---|---|---|---|---|---|
| ff_cold_high | 15.88 | -2.476 | 0.283 | 0.1819 | 0.283 | 0.328 |
| ff_cold_high_low_vdd | 14.51 | -2.788 | 0.22 | 0.155 | 0.1781 | 0.2639 |
| ss_cold_low | 15.55 | -2.918 | 0.4084 | 0.1723 | 0.1269 | 0.1473 |
| ff_hot_low_vdd | 14.07 | -3.386 | 0.1985 | 0.2602 | 0.1379 | 0.1509 |
| ss_hot_low | 14.73 | -3.715 | 0.2963 | 0.2578 | 0.1144 | 0.1157 |
| sf_cold | 15.03 | -2.961 | 0.3805 | 0.1409 | 0.1452 | 0.1983 |
| sf_hot | 14.3 | -3.7 | 0.2847 | 0.2168 | 0.1455 | 0.1577 |
| fs_cold | 14.47 | -2.964 | 0.2305 | 0.1666 | 0.1624 | 0.2535 |
| fs_hot | 13.79 | -3.798 | 0.1848 | 0.2428 | 0.1438 | 0.1935 |
| split_a_high | 15.72 | -2.517 | 0.2892 | 0.1819 | 0.283 | 0.3324 |
| split_lo_high | 15.15 | -3.634 | 0.2946 | 0.2578 | 0.1145 | 0.1154 |


### Bench lo_path (lo_path)

| Corner | skew_ps | isolation_db | idd_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_high | 2.219 | 78.21 | 34.6 | 38.81 | 39.68 | 24.02 | 24.16 | 50.26 to 51.34 | 48.4 to 49.53 | 2.06 | -0.06324 | 1.679 to 1.833 | 1.831 to 2.038 |
| ff_cold_high_low_vdd | 1.514 | 78.34 | 26.16 | 48.58 | 49.28 | 29.69 | 29.91 | 50.11 to 50.62 | 49.37 to 49.86 | 1.713 | -0.05336 | 1.225 to 1.368 | 1.304 to 1.508 |
| ss_cold_low | 4.821 | 74.07 | 26.6 | 66.81 | 64.08 | 41.47 | 41.55 | 49.96 to 50.98 | 49.33 to 50.44 | 1.736 | -0.1026 | 1.231 to 1.377 | 1.342 to 1.533 |
| ff_hot_low_vdd | 1.721 | 75.97 | 31.76 | 53.34 | 53.5 | 37.79 | 38.26 | 50.52 to 51.79 | 48.33 to 49.65 | 1.692 | -0.03264 | 1.511 to 1.618 | 1.634 to 1.777 |
| ss_hot_low | 4.629 | 75.48 | 28.2 | 65.2 | 63.68 | 44.16 | 44.42 | 50.83 to 52.03 | 48.45 to 49.73 | 1.706 | -0.04981 | 1.289 to 1.382 | 1.414 to 1.55 |
| sf_cold | 3.472 | 77.04 | 22.01 | 61.02 | 59.43 | 38.3 | 38.42 | 48.59 to 50.6 | 49.38 to 51.44 | 1.724 | -0.08872 | 0.9397 to 1.089 | 0.9935 to 1.191 |
| sf_hot | 1.112 | 78.68 | 22.82 | 57.94 | 57.89 | 40.01 | 40.27 | 50.05 to 50.71 | 49.22 to 49.9 | 1.695 | -0.04333 | 0.9986 to 1.105 | 1.063 to 1.203 |
| fs_cold | 4.151 | 77.07 | 26.41 | 51.61 | 52.19 | 35.1 | 35.3 | 49.79 to 50.55 | 49.25 to 49.93 | 1.729 | -0.07367 | 1.321 to 1.445 | 1.441 to 1.631 |
| fs_hot | 2.234 | 78.59 | 26.63 | 55.98 | 55.99 | 40.46 | 40.78 | 50.53 to 51.36 | 48.71 to 49.68 | 1.703 | -0.03611 | 1.325 to 1.404 | 1.458 to 1.591 |
| split_a_high | 1.613 | 78.11 | 33.17 | 49.11 | 48.95 | 29.69 | 29.93 | 50.32 to 50.97 | 49.04 to 49.78 | 1.714 | -0.05366 | 1.679 to 1.833 | 1.831 to 2.038 |
| split_lo_high | 0.9532 | 75.33 | 29.61 | 49.42 | 49.67 | 35.5 | 35.88 | 50.65 to 51.84 | 48.15 to 49.4 | 2.061 | -0.04083 | 1.289 to 1.382 | 1.414 to 1.55 |


### Bench function (function)

| Corner | gain_db |
|---|---|
| ff_cold_high | -2.261 |
| ff_cold_high_low_vdd | -2.552 |
| ss_cold_low | -2.767 |
| ff_hot_low_vdd | -3.209 |
| ss_hot_low | -3.552 |
| sf_cold | -2.73 |
| sf_hot | -3.454 |
| fs_cold | -2.729 |
| fs_hot | -3.54 |
| split_a_high | -2.298 |
| split_lo_high | -3.477 |


### Bench startup (startup)

| Corner | ratio | leg_pct |
|---|---|---|
| ff_cold_high | 1 to 1 | 1.655e-09 |
| ff_cold_high_low_vdd | 1 to 1 | 1.585e-09 |
| ss_cold_low | 1 to 1 | 1.746e-10 |
| ff_hot_low_vdd | 1 to 1 | 3.957e-06 |
| ss_hot_low | 0.9999 to 1 | 1.211e-06 |
| sf_cold | 1 to 1 | 2.559e-09 |
| sf_hot | 1 to 1 | 8.861e-06 |
| fs_cold | 1 to 1 | 1.733e-10 |
| fs_hot | 0.9999 to 1 | 1.47e-06 |
| split_a_high | 1 to 1.001 | 1.662e-09 |
| split_lo_high | 1 to 1 | 1.211e-06 |


### Bench buffer_two_tone (buffer_two_tone)

| Corner | iip3_dbm | gain_db | pair_headroom_v |
|---|---|---|---|
| ff_cold_high | 12.24 | 2.542 | 0.2444 |
| ff_cold_high_low_vdd | 10.8 | 2.251 | 0.1763 |
| ss_cold_low | 12.2 | 2.272 | 0.3705 |
| ff_hot_low_vdd | 10.33 | 1.833 | 0.1594 |
| ss_hot_low | 11.36 | 1.628 | 0.255 |
| sf_cold | 11.37 | 2.095 | 0.3371 |
| sf_hot | 10.71 | 1.464 | 0.2421 |
| fs_cold | 11.12 | 2.136 | 0.1901 |
| fs_hot | 10.1 | 1.424 | 0.14 |
| split_a_high | 12.24 | 2.542 | 0.2444 |
| split_lo_high | 11.36 | 1.628 | 0.255 |


### Bench lo_path (lo_minus_3dbm)

| Corner | skew_ps | isolation_db | idd_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 3.78 | 74.86 | 22.42 | 64.42 | 63.03 | 41.53 | 41.51 | 48.04 to 50.27 | 49.81 to 52.12 | 1.735 | -0.1012 | 1.039 to 1.174 | 1.128 to 1.314 |
| ff_hot | 2.456 | 73.55 | 41.42 | 42.85 | 42.7 | 31.74 | 32.12 | 50.87 to 52.67 | 47.09 to 48.93 | 2.045 | -0.02974 | 1.972 to 2.1 | 2.143 to 2.3 |


### Bench two_tone (lo_minus_3dbm)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v |
|---|---|---|---|---|---|---|
| ss_cold | 14.86 | -3.079 | 0.3716 | 0.1521 | 0.1424 | 0.197 |
| ff_hot | 15.63 | -3.059 | 0.2695 | 0.2908 | 0.2519 | 0.2056 |


### Bench lo_path (lo_plus_3dbm)

| Corner | skew_ps | isolation_db | idd_ma | rise_p_ps | rise_n_ps | fall_p_ps | fall_n_ps | duty_p_pct | duty_n_pct | lo_gate_max_v | lo_gate_min_v | balun_cg_ma | balun_cs_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 7.277 | 77.32 | 22.67 | 63.42 | 60.15 | 41.75 | 41.62 | 47.76 to 49.98 | 49.57 to 51.87 | 1.735 | -0.1002 | 1.039 to 1.174 | 1.128 to 1.314 |
| ff_hot | 4.975 | 76.77 | 41.07 | 41.61 | 42.22 | 31.51 | 32.1 | 50.4 to 51.36 | 48.15 to 49.12 | 2.049 | -0.03241 | 1.972 to 2.1 | 2.143 to 2.3 |


### Bench two_tone (lo_plus_3dbm)

| Corner | iip3_dbm | gain_db | pair_headroom_v | pair_vov_v | tail_headroom_v | bleed_headroom_v |
|---|---|---|---|---|---|---|
| ss_cold | 14.95 | -3.071 | 0.3714 | 0.1521 | 0.1419 | 0.1988 |
| ff_hot | 15.68 | -3.043 | 0.2701 | 0.2908 | 0.2509 | 0.2052 |
