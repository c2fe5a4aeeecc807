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
                                      600 ohm termination, IF low-pass, coupling,
                                      degenerated NMOS pair, R loads with bleed ─▶ if_p/if_n (200 ohm SAW)
```

## Results

doc/datasheet.md describes the IP for its user, with every row at every corner, the behavioural
model, the GSM intermodulation margin, the noise figure estimate and its sources, return loss, P1dB
and the plots.

The figures below come from `.ci/run` on a clean clone of commit fff6460 (9 min 32 s on 8 cores,
33.5 CPU-minutes), which ran `signoff run` on signoff/spruce_ring.toml and signoff/sr_quad.toml.
Its spec/values.csv of spruce_ring equals that of the same run at commit db0fb09, whose circuit is
the same; between the two, the quad-alone bench took the new buffer's input network as its load.
Every row of the whole circuit simulates the quad from its layout: Magic's capacitance-only
extraction with each device's fingers joined (build/extracted/sr_quad_merged.spice), with the other
four blocks as schematics. signoff labels such figures "on the schematic" because four of the five
blocks are not drawn. The corners are those of the locked limits, tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C, high passives), ss_hot (1.62 V, 85 C, high passives) and ff_hot (1.98 V, 85 C, low
passives), plus sf_cold (sf, 1.62 V, -40 C, high passives), a crossing kept as a corner of the
project's own. Isolation and skew are the worst of eight fixed-seed mismatch samples at each of the
four locked corners.

| Row | Limit | Worst, where | Range | Source | Status |
|---|---|---|---|---|---|
| Input IP3 (two_tone) | at least +10 dBm | +13.90 dBm, ss_hot | +13.90 to +15.05 dBm | extracted quad | met |
| Input IP3, stretch, tt | at least +15 dBm | +15.05 dBm | | extracted quad | met |
| Transducer gain (two_tone) | at least -5 dB | -3.24 dB, ss_hot | -3.24 to -1.28 dB | extracted quad | met |
| Conversion gain, 890 to 915 MHz (function) | at least -5 dB | -2.92 dB, ss_hot, 890 MHz | -2.92 to -1.05 dB | extracted quad | met |
| LO-to-IF isolation (lo_path) | at least 35 dB | 76.2 dB, ff_hot sample 1 | 76.2 to 85.7 dB | extracted quad | met |
| LO skew at the quad gates (lo_path) | at most 15 ps | 2.53 ps, ss_hot sample 1 | 0.40 to 2.53 ps | extracted quad | met |
| Supply current, tt (lo_path) | at most 30 mA | 24.06 mA | | extracted quad | met |
| Bias start-up ratio, ramps 10 ns to 10 us (startup) | 0.98 to 1.02 | 1.0004, ss_cold, 100 ns | 0.9999 to 1.0004 | extracted quad | met |
| Start-up leg current (startup) | at most 1% | 3.8e-6 %, ff_hot | | extracted quad | met |
| Bias loop gain margin (bias_loop) | at least 2 dB | 4.31 dB, ff_hot | 4.31 to 5.02 dB | extracted quad | met |
| Model against transistor gain, tt (model) | at most 0.5 dB | 0.010 dB | | model and extracted quad | met |
| GSM intermodulation margin (model), the project's own row | at least 8.4 dB | 15.7 dB, ss_hot | 15.7 to 19.0 dB | model | met |
| IIP3 margin (two_tone), the project's own row | at least +13.5 dBm | +13.90 dBm, ss_hot | | extracted quad | met |
| Gain margin (two_tone), the project's own row | at least -4.5 dB | -3.24 dB, ss_hot | | extracted quad | met |
| Supply current, tt, nominal and eight samples (lo_path), the project's own rows | at most 26.5 and 27.5 mA | 24.06 and 24.79 mA | | extracted quad | met |
| Gate overshoot above its settled level (lo_path), the project's own row | at most 30 mV | 28.3 mV, ff_hot | 17.2 to 28.3 mV | extracted quad | met |
| Gate rise, 10 to 90% (lo_path), the project's own rows | at most 60 ps | 58.9 ps, ss_hot | 42.1 to 58.9 ps | extracted quad | met |
| Noise figure estimate (model), the project's own row | at most 13 dB | 15.2 dB, ss_hot | 13.3 to 15.2 dB | model | open |
| Quad alone, IIP3 (sr_quad.toml, quad) | at least +20 dBm | +20.69 dBm, ss_hot | +20.69 to +25.33 dBm | extracted quad (Magic's netlist) | met |

Every row of the specification is met. The noise figure row is open in signoff/pending with its best
figure after the recorded attempts of doc/failures.md. The IF buffer runs at 14.6 mA, so that the
DCS1800 mode that is to come can stay under 33 mA, with a wide, degenerated pair, degenerated bleed
sources, 300 ohm terminations and a 58 ohm, 4 pF low-pass. The last LO stage is neutralised by finger
capacitors from the other phase's input.

Five planted faults run in the same CI run. The buffer's inputs joined on if_qp fails function_tt,
and the start-up sense device's gate on vss fails startup_release at every corner. The IF tail
mirror typed 65 for 650 fails gsm_margin at every corner on the model (-15.0 to -10.7 dB), and iip3
in a second entry (-1.4 to +1.1 dBm). The quad's layout with one switch half on the wrong IF net
fails lvs in signoff/sr_quad.toml. The start-up leg left open is still not caught, because the core
starts without it, and stands in signoff/pending. sr_quad passes DRC in both of the kit's decks and
LVS.

The same run also printed these figures, which have no limit:
- vdda carries 18.53 mA and vddlo 5.53 mA at tt, nominal
- both LO phases stay within 47.3 to 52.4% duty over every sample
- 10 to 90% edges at the gates rise in 41.9 to 59.1 ps and fall in 34.8 to 48.0 ps over every
  sample
- the RF fixture loses 0.61 dB into 200 ohm, which the IIP3 figure takes off the source power, and
  0.98 to 1.06 dB into the IP's own input impedance (model bench)
- one switch measures 9.7 ohm at tt and 14.2 ohm at ss_hot (model bench), above the plan's 6 and
  10 ohm (signoff/pending, switch_on_resistance)

### LO gate voltage

lo_path prints the peak of lo_p and lo_n, their settled high level (the local vddlo plus the gates'
median offset from it in the middle of each high interval) and the overshoot between the two. The
gates sit at vddlo for half of each cycle, so at vddlo 1.98 V (ff_hot) they settle at 1.977 V and peak
at 2.006 V in the worst sample. two_tone prints the largest voltage from a switch's gate to its
lower channel terminal over the two-tone window: 2.01 V at tt and 2.18 V at ff_hot. The SkyWater
SKY130 PDK documentation (Device Details, 1.8V NMOS FET, Operating Voltages where SPICE models are
valid) gives VGS and VDS of 0 to 1.95 V, so at the top of the supply range every 1.8 V device in the
LO path runs beyond the models' range for half of each cycle, whatever the driver does. Runs with a
1 pH vddlo feed showed that at least 95% of the overshoot of the unneutralised stage was its input
edge coupling through its gate-drain capacitance (doc/failures.md), which the neutralising
capacitors now cancel.

### Extracted quad against schematic

At tt and ss_cold, schematic from `signoff sim signoff/spruce_ring.toml two_tone lo_path --corner
tt,ss_cold --schematic` at commit db0fb09 and extracted from the CI run above. The schematic carries
neither the quad's wiring nor its neutralising finger capacitors, which exist in the layout alone.
Skew and isolation are the worst of eight samples, the other lo_path figures nominal.

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted |
|---|---|---|---|---|
| IIP3 (dBm) | +15.01 | +15.05 | +14.58 | +14.68 |
| Gain (dB) | -1.89 | -1.93 | -2.61 | -2.64 |
| Isolation (dB) | 82.7 | 78.6 | 85.6 | 78.5 |
| Skew (ps) | 0.72 | 1.08 | 5.98 | 1.90 |
| Rise at lo_p (ps) | 40.6 | 46.1 | 48.9 | 56.2 |
| Gate overshoot (mV) | 95.2 | 21.6 | 131.9 | 25.1 |
| Supply current (mA) | 23.17 | 24.06 | 17.14 | 17.88 |

The extraction puts 245.1 fF on lo_p and 246.6 fF on lo_n (0.6% apart, build/extracted/sr_quad.spice),
of which 108.6 and 108.5 fF are the finger capacitors to the other phase's input. With the wiring,
they take the overshoot from about 95 to 22 mV at tt, and cost 0.9 mA of vddlo current and 5 to
7 ps of rise against the schematic.

### Crossings

`make crossings` runs the whole circuit outside CI at eleven crossings of process, supply,
temperature and passives, including both supply splits, on the extracted quad with lo_path on the
same eight seeds. No crossing misses a row of the specification or comes within its guard. Three
crossings with low resistors at 85 C fall under the project's 13.5 dBm IIP3 margin (+12.56 dBm at
ff_hot_low_vdd), the rise at ss_hot_low reaches 60.3 ps, and the IF pair and bleed sources run short of
headroom there; each is listed in signoff/pending. The thirty-sample skew run at ss_cold_low, the
crossing with the largest worst sample, gave 6.23 ps (sigma 0.91 ps). doc/crossings.md holds every
figure with its command.

`make buffer` runs the IF buffer alone with its bias, fed two tones at 160 and 180 MHz of
-12.5 dBm each from 100 ohm a side. No row uses this bench.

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
make crossings  # the crossings of the specification's ranges, outside CI (about 6 minutes on 8 cores)
make skew30   # thirty mismatch samples of lo_path at SKEW_CORNER (default ss_cold)
make picture  # doc/sr_quad.png from the GDS that signoff extract writes
make return_loss p1db linearity lo_gates  # receiver figures outside CI (doc/datasheet.md)
make buffer   # the IF buffer alone at the four locked corners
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
| Python 3 with numpy, scipy, pytest and matplotlib | measurements, the model, the plots and the tests (requirements.txt) |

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
