# spruce-ring

Spruce-ring is the receive downconversion mixer of a GSM900 base-station receiver on SKY130. It is
a resistive, double-balanced CMOS ring mixer that takes 890 to 915 MHz to a 170 MHz IF with a
low-side LO at 720 to 745 MHz. Its main figure is an input IP3 of at least +10 dBm at the IP's
RF terminals. The LO arrives as a 0 dBm sine from 50 ohm and is turned on chip into a full-rail
square wave at the switch gates, so the quad's linearity does not depend on LO power.

```
 lo_in ─[sr_lo_balun]─ lo_bp/lo_bn ─[sr_lo_driver]─ lo_dp/lo_dn ─┐
  50 ohm   CG / CS                  differential limiter,       │
             │                      tapered chains,             ▼
             │                      cross-coupled pairs   ┌──────────────────┐
       nbias, vcg, vcs                                    │ sr_quad          │
             │                                            │  last LO stage   │
        [sr_bias] ── nbias, vcm_if ────────┐              │  4 nfet_01v8 ring│
        beta multiplier,                   │              │  dummies         │
        current-sensing start-up           │              └──────────────────┘
                                           │      rf_p/rf_n ─▶ RF     IF ─ if_qp/if_qn ─┐
                                           ▼                                             │
                                     [sr_if_buffer] ◀────────────────────────────────────┘
                                      300 ohm termination, IF low-pass, coupling,
                                      degenerated NMOS pair, R loads with bleed ─▶ if_p/if_n (200 ohm SAW)
```

## Results

doc/datasheet.md describes the IP for its user, with every row at every corner, the behavioural
model, the GSM intermodulation margin, the noise figure estimate, return loss, P1dB and the plots.

The figures below come from `make signoff` at commit 8d1d0d3, which ran `signoff run` on
signoff/spruce_ring.toml and signoff/sr_quad.toml as CI does. `.ci/run` on a clean clone of commit
42f7b09 (20 min 0 s on 8 cores, 67.3 CPU-minutes) gave the same figures, except the GSM margin and
the model's gain error, which moved in the third decimal with two changes to the model bench. Every row of the whole circuit
simulates the quad from its layout: Magic's capacitance-only extraction with each device's fingers
joined (build/extracted/sr_quad_merged.spice), with the other four blocks as schematics. signoff
labels such figures "on the schematic" because four of the five blocks are not drawn. The corners
are those of the locked limits, tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot
(1.62 V, 85 C, high passives) and ff_hot (1.98 V, 85 C, low passives), plus sf_cold (sf, 1.62 V,
-40 C, high passives), a crossing kept as a corner of the project's own. Isolation and skew are the
worst of eight fixed-seed mismatch samples at each of the four locked corners.

| Row | Limit | Worst, where | Range | Source | Status |
|---|---|---|---|---|---|
| Input IP3 (two_tone) | at least +10 dBm | +14.31 dBm, ss_hot | +14.31 to +15.65 dBm | extracted quad | met |
| Input IP3, stretch, tt | at least +15 dBm | +15.59 dBm | | extracted quad | met |
| Transducer gain (two_tone) | at least -5 dB | -3.88 dB, ss_hot | -3.88 to -2.95 dB | extracted quad | met |
| Conversion gain, 890 to 915 MHz (function) | at least -5 dB | -3.64 dB, ss_hot, 915 MHz | -3.64 to -2.73 dB | extracted quad | met |
| LO-to-IF isolation (lo_path) | at least 35 dB | 75.4 dB, ff_hot sample 3 | 75.4 to 86.9 dB | extracted quad | met |
| LO skew at the quad gates (lo_path) | at most 15 ps | 6.39 ps, ss_cold sample 1 | 0.17 to 6.39 ps | extracted quad | met |
| Supply current, tt (lo_path) | at most 30 mA | 29.11 mA | | extracted quad | met |
| Bias start-up ratio, ramps 10 ns to 10 us (startup) | 0.98 to 1.02 | 0.9999, ff_hot | 0.9999 to 1.0002 | extracted quad | met |
| Start-up leg current (startup) | at most 1% | 3.8e-6 %, ff_hot | | extracted quad | met |
| Bias loop gain margin (bias_loop) | at least 2 dB | 4.31 dB, ff_hot | 4.31 to 5.02 dB | extracted quad | met |
| Model against transistor gain, tt (model) | at most 0.5 dB | 0.15 dB | 0.13 to 0.16 dB over the corners | model and extracted quad | met |
| GSM intermodulation margin (model), the project's own row | at least 7.7 dB | 16.5 dB, ss_hot | 16.5 to 20.2 dB | model | met |
| Quad alone, IIP3 (sr_quad.toml, quad) | at least +20 dBm | +20.48 dBm, ss_hot | +20.48 to +25.88 dBm | extracted quad (Magic's netlist) | met |

The model's IIP3 lies within 0.5 dB of the two-tone bench at every corner (+16.05 against +15.59 dBm
at tt, +14.84 against +14.90 dBm at ss_cold). Its noise figure estimate is 16.7 to 18.8 dB, and
the GSM row's limit of 7.7 dB is the margin that an IIP3 of exactly +10 dBm at the IP's terminals
gives in the same test (doc/datasheet.md).

Five planted faults run in the same CI run. The buffer's inputs joined on if_qp fails function_tt,
and the start-up sense device's gate on vss fails startup_release at every corner. The IF tail
mirror typed 96 for 896 fails gsm_margin at every corner, on the model, and iip3 in a second entry.
The quad's layout with one switch half on the wrong IF net fails lvs in signoff/sr_quad.toml. The
start-up leg left open is no longer caught, because the core now starts without it, and stands in
signoff/pending. sr_quad passes DRC in both of the kit's decks and LVS.

The same run also printed these figures, which have no limit:
- the RF fixture loses 0.61 dB into 200 ohm, which the IIP3 figure takes off the source power
- both LO phases stay within 47.7 to 52.0% duty over every sample
- 10 to 90% edges at the quad gates fall in 32 to 45 ps and rise in 42 to 49 ps at tt and ff_hot,
  but take up to 63 ps to rise at ss_cold and ss_hot (signoff/pending, lo_edge_time)
- one switch measures 9.7 ohm at tt and 14.2 ohm at ss_hot (model bench), above the plan's 6 and
  10 ohm (signoff/pending, switch_on_resistance)
- the supply current at tt reaches 29.95 mA in one of the eight mismatch samples of lo_path, which
  no row judges, so the 30 mA row has less margin on silicon than its nominal figure shows

### LO gate voltage

lo_path prints the peak and least voltage of lo_p and lo_n. With vddlo at 1.98 V (ff_hot) the gates
reach 2.05 V, and 2.06 V at the crossings ff_cold_high and split_lo_high. The least is -0.10 V
(ss_cold). The SkyWater SKY130 PDK documentation (Device Details, 1.8V NMOS FET, Spice Model
Information) gives VGS and VDS of 0 to 1.95 V as the range where the models of the 1.8 V devices
are valid, so the switches' and the last stage's gates see up to 0.11 V beyond it, with the RF
idle. The overshoot comes from the input edge coupling through the last stage's gate-drain
capacitance. This is listed in signoff/pending (lo_gate_overshoot).

### Extracted quad against schematic

At tt and ss_cold, schematic from `signoff sim signoff/spruce_ring.toml two_tone lo_path --corner
tt,ss_cold --schematic` (the schematic no longer carries wire loads on lo_p and lo_n) and extracted
from the CI run above. Skew and isolation are the worst of eight samples.

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted |
|---|---|---|---|---|
| IIP3 (dBm) | +15.59 | +15.59 | +14.89 | +14.90 |
| Gain (dB) | -2.95 | -2.95 | -3.07 | -3.07 |
| Isolation (dB) | 82.7 | 76.7 | 85.0 | 76.1 |
| Skew (ps) | 0.92 | 0.88 | 7.40 | 6.39 |
| Rise at lo_p, without mismatch (ps) | 41.4 | 48.0 | 49.8 | 62.2 |

The extraction puts 127 fF of wiring on lo_p and 128 fF on lo_n (1.1% apart, build/extracted/
sr_quad.spice), which slows the rising edges. Its LO-to-IF coupling lowers the isolation by 6 to
9 dB, still 40 dB inside the row. lo_path at tt without mismatch gave a skew of 0.35 ps on the
schematic and 0.32 ps on the extracted quad (the CI run's nominal lo_path at tt). The extracted rise
at ss_cold without mismatch comes from the nominal run of `make skew30`.

### Crossings

`make crossings` runs the whole circuit outside CI at eleven crossings of process, supply,
temperature and passives, including both supply splits, on the extracted quad with lo_path on the
same eight seeds. No crossing misses a row or comes within 0.5 dB, 1 ps or 0.005 of one. The least
IIP3 is +13.79 dBm (fs_hot), and sf_cold, where the IIP3 was least before the IF pair's bias was
changed, is kept as a corner in CI. The thirty-sample skew run at ss_cold gave a worst sample of
6.62 ps (sigma 1.75 ps). doc/crossings.md holds every figure with its command.

`make buffer` runs the IF buffer alone with its bias, fed two tones at 160 and 180 MHz of
-12.5 dBm each from 100 ohm a side, the quad's source impedance. No row uses this bench. At the
crossings it reads +10.1 to +12.2 dBm at the buffer's input (doc/crossings.md).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 1.62 to 1.98 V for bias, balun and IF buffer |
| vddlo | supply | 1.62 to 1.98 V for the LO driver and the quad's last stage, independent of vdda |
| vss | ground | common ground |
| lo_in | input | LO, 0 dBm from 50 ohm, 720 to 745 MHz, AC-coupled inside |
| rf_p, rf_n | input | RF from the external 1:2 balun, 200 ohm differential, DC 0 V |
| if_p, if_n | output | 170 MHz IF into a 200 ohm differential SAW load |

## Building and checking

```
make          # netlists, layout and extraction, signoff on every configuration, the table
make test     # pytest for the measurement code, then the same
make crossings  # the crossings of the specification's ranges, outside CI (about 15 minutes)
make skew30   # thirty mismatch samples of lo_path at SKEW_CORNER (default ss_cold)
make picture  # doc/sr_quad.png from the GDS that signoff extract writes
make return_loss p1db linearity lo_gates  # receiver figures outside CI (doc/datasheet.md)
make plots    # the datasheet's plots from the runs above and a whole signoff run
```

`make netlists` writes build/netlist/CELL.spice from each xschem schematic. `make layout` runs
layout/sr_quad.tcl in Magic batch and writes build/layout/sr_quad.mag, and `make extract` has
signoff extract it and joins each device's fingers (spruce/merge_fingers.py), because the whole
circuit ran five times slower on Magic's finger-by-finger netlist. The benches in benches/ are
plain ngspice decks, and spruce/ holds the Python that reads their waveforms (tone fitting, IIP3,
skew, loop gain, return loss, P1dB), tabulates the crossings, and holds the behavioural model
(spruce/model.py) with its command bench (spruce/model_bench.py, decks in benches/model/). .ci/run installs the Python packages and calls
`make test`.

Every whole-circuit deck feeds vddlo from its own parameter vdd_lo, which defaults to vdd and is
set apart from it at the split-supply crossings.

The project needs these tools, which come with the machine image:

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| xschem 3.4 | schematics and their netlists |
| Magic and netgen | the quad's layout, its extraction and LVS (through signoff) |
| KLayout | DRC (through signoff) and the layout picture |
| signoff | the project's sign-off. Only its last line, SIGNOFF PASS, is signed off. |
| sky130A under PDK_ROOT | device models and xschem symbols |
| Python 3 with numpy, pytest and matplotlib | measurements, the model, the plots and the tests (requirements.txt) |

signoff reads signoff/spruce_ring.toml, which includes signoff/spruce_ring.limits.toml, a copy of
the locked limits, and signoff/sr_quad.toml, the drawn quad on its own (kind analog). What is not met or not built yet is listed in signoff/pending, which .ci/run
prints.

## Folders

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol for each leaf cell |
| layout/ | sr_quad.tcl, the quad's Magic script, and picture.py |
| spice/ | spruce_ring.spice, the top level |
| benches/ | ngspice decks and the shared fixtures |
| spruce/ | Python measurements used as the benches' posts, the behavioural model and its bench |
| signoff/ | configurations, locked limits copy, open items, crossings/ |
| doc/ | datasheet, its plots and plots.py, design review, design failures, crossings |
| tests/ | pytest, cases/ (inputs written here), faults/ (planted bugs) |
