# spruce-ring

Spruce-ring is the receive downconversion mixer of a GSM900 base-station receiver on SKY130. It is
a resistive, double-balanced CMOS ring mixer that takes 890 to 915 MHz to a 170 MHz IF with a
low-side LO at 720 to 745 MHz. Its main figure is an input IP3 of at least +10 dBm at the IP's
RF terminals. The LO arrives as a 0 dBm sine from 50 ohm and is turned on chip into a full-rail
square wave at the switch gates, so the quad's linearity does not depend on LO power. The same
circuit serves DCS1800 (1710 to 1785 MHz, LO 1540 to 1615 MHz) behind a balun tuned to that band,
except at -40 C with a 1.62 V supply, where the drawn LO driver stalls on slow NMOS at every LO
frequency run there (1577.5 to 1615 MHz) and the DCS1800 rows are missed. A pin en, active high,
puts the whole IP into power-down.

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

The figures below come from `make signoff` (signoff run of every configuration in signoff/) at
commit 7850907 on this machine (8 cores). Every row of the whole circuit simulates the quad, the LO
driver and the balun from their layouts: Magic's capacitance-only extraction with each device's
fingers joined (build/extracted/CELL_merged.spice), with sr_bias and sr_if_buffer as schematics.
signoff labels such figures "on the schematic" because two of the five blocks are not drawn, and
the tables call them "extracted LO path and quad". The corners are
those of the locked limits, tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot
(1.62 V, 85 C, high passives) and ff_hot (1.98 V, 85 C, low passives), plus sf_cold (sf, 1.62 V,
-40 C, high passives), a crossing kept as a corner of the project's own. Isolation and skew are the
worst of eight fixed-seed mismatch samples at each of the four locked corners (at ss_cold and ff_hot
in DCS1800).

| Row | Limit | Worst, where | Range | Source | Status |
|---|---|---|---|---|---|
| Input IP3 (two_tone) | at least +10 dBm | +14.15 dBm, ss_hot | +14.15 to +15.15 dBm | extracted LO path and quad | met |
| Input IP3, stretch, tt | at least +15 dBm | +15.15 dBm | | extracted LO path and quad | met |
| Transducer gain (two_tone) | at least -5 dB | -3.24 dB, ss_hot | -3.24 to -1.28 dB | extracted LO path and quad | met |
| Conversion gain, 890 to 915 MHz (function) | at least -5 dB | -2.92 dB, ss_hot, 890 MHz | -2.92 to -1.04 dB | extracted LO path and quad | met |
| LO-to-IF isolation (lo_path) | at least 35 dB | 75.2 dB, ff_hot sample 4 | 75.2 to 82.4 dB | extracted LO path and quad | met |
| LO skew at the quad gates (lo_path) | at most 15 ps | 4.53 ps, ss_cold sample 1 | 0.82 to 4.53 ps | extracted LO path and quad | met |
| Supply current, tt (lo_path) | at most 30 mA | 24.96 mA | | extracted LO path and quad | met |
| Bias start-up ratio, ramps 10 ns to 10 us (startup) | 0.98 to 1.02 | 1.0001, ss_cold, 100 ns | 0.9999 to 1.0001 | extracted LO path and quad | met |
| Start-up leg current (startup) | at most 1% | 3.8e-6 %, ff_hot | | extracted LO path and quad | met |
| Bias loop gain margin (bias_loop) | at least 2 dB | 4.32 dB, ff_hot | 4.32 to 5.02 dB | extracted LO path and quad | met |
| Model against transistor gain, tt (model) | at most 0.5 dB | 0.013 dB | | model and extracted LO path and quad | met |
| GSM intermodulation margin (model), the project's own row | at least 8.4 dB | 15.7 dB, ss_hot | 15.7 to 18.9 dB | model | met |
| IIP3 margin (two_tone), the project's own row | at least +13.5 dBm | +14.15 dBm, ss_hot | | extracted LO path and quad | met |
| Gain margin (two_tone), the project's own row | at least -4.5 dB | -3.24 dB, ss_hot | | extracted LO path and quad | met |
| Supply current, tt, nominal and eight samples (lo_path), the project's own rows | at most 26.5 and 27.5 mA | 24.96 and 26.65 mA | | extracted LO path and quad | met |
| Gate overshoot above its settled level (lo_path), the project's own row | at most 30 mV | 27.6 mV, ss_cold | 19.4 to 27.6 mV | extracted LO path and quad | met |
| Gate rise, 10 to 90% (lo_path), the project's own rows | at most 60 ps | 59.3 ps, ss_hot | 41.9 to 59.3 ps | extracted LO path and quad | met |
| Noise figure estimate (model), the project's own row | at most 13 dB | 15.2 dB, ss_hot | 13.3 to 15.2 dB | model | open |
| Quad alone, IIP3 (sr_quad.toml, quad) | at least +20 dBm | +20.67 dBm, ss_hot | +20.67 to +25.28 dBm | extracted quad (Magic's netlist) | met |
| Driver alone, skew into the extracted quad (sr_lo_driver.toml, lo_driver) | at most 15 ps | 5.78 ps, ss_hot | 1.23 to 5.78 ps | extracted driver and quad | met |
| Balun alone, amplitude ratio of lo_bp to lo_bn (sr_lo_balun.toml, lo_balun) | within 1 dB | 0.19 dB, ff_hot | 0.03 to 0.19 dB | extracted balun | met |

The DCS1800 and power-down rows are the project's own, in signoff/spruce_ring.toml.

| Row (bench) | Limit | Worst, where | Range | Source | Status |
|---|---|---|---|---|---|
| DCS1800 input IP3, 1750 and 1770 MHz (two_tone_dcs) | at least +10 dBm | -7.26 dBm, sf_cold | -7.26 to +15.62 dBm | extracted LO path and quad | open |
| DCS1800 transducer gain (two_tone_dcs) | at least -5 dB | -60.2 dB, ss_cold | -60.2 to -1.28 dB | extracted LO path and quad | open |
| DCS1800 conversion gain at 1747.5 MHz (function_dcs) | at least -5 dB | -60.8 dB, ss_cold | -60.8 to -1.08 dB | extracted LO path and quad | open |
| LO skew at 1615 MHz, eight samples at ss_cold and ff_hot (lo_path_dcs) | at most 6.9 ps | no figure in six ss_cold samples, 7.79 ps in another | 0.88 to 7.79 ps | extracted LO path and quad | open |
| LO skew at 1615 MHz, tt nominal (lo_path_dcs) | at most 6.9 ps | 0.52 ps | | extracted LO path and quad | met |
| LO-to-IF isolation at 1615 MHz (lo_path_dcs) | at least 35 dB | no figure in six ss_cold samples | 74.6 to 90.4 dB | extracted LO path and quad | open |
| Supply current at 1615 MHz, tt (lo_path_dcs) | at most 33 mA | 30.26 mA | | extracted LO path and quad | met |
| Model against transistor gain, DCS1800, tt (model_dcs) | at most 0.5 dB | 0.015 dB | | model and extracted LO path and quad | met |
| DCS1800 intermodulation margin (model_dcs) | at least 8.7 dB | no fit at ss_cold, -16.8 dB at sf_cold | 15.8 to 19.1 dB elsewhere | model | open |
| Power-down current, en low, LO running, mean over 10 to 60 ns, part LO cycle included (power_down) | at most 100 uA | 28.0 uA, ff_hot | 5.7 to 28.0 uA | extracted LO path and quad | met |
| Power-down current, tt, the same mean (power_down) | at most 10 uA | 6.30 uA | | extracted LO path and quad | met |
| Gain 0.5 us after en rises, against the settled run (wake_up) | at most 0.5 dB | 0.0013 dB, sf_cold | | extracted LO path and quad | met |

Every row of the specification is met on the extracted LO path and quad. The noise figure row is
open in signoff/pending with its best figure after the recorded attempts of doc/failures.md. The
drawn driver stalls at ss_cold and sf_cold (1.62 V, -40 C), at each DCS1800 LO frequency run there
(1577.5, 1590 and 1615 MHz): the extracted wiring of its limiter, slice and chain nets takes 0.14 V
off the slice swing at 1615 MHz, and stage 1 no longer flips its cross-coupled pair. The six
DCS1800 rows that this breaks are open in signoff/pending, with seven recorded attempts in
doc/failures.md. The stretch IIP3 at tt holds by 0.15 dB, and the two-tone
reading there falls on one of two start states of the LO chains (signoff/pending,
iip3_start_state). The IF buffer runs at 14.6 mA so that DCS1800 stays under 33 mA. The wake-up
takes 125 ns (ff_hot) to 250 ns (ss_cold, sf_cold) from en rising to a gain within 0.5 dB of the
settled circuit's.

Seven planted faults run in the same runs. The buffer's inputs joined on if_qp fails function_tt,
the start-up sense device's gate on vss fails startup_release at every corner, and the power-down
clamp of slice_p wired to vddlo, in the driver's schematic and its layout, fails
power_down_current_tt (11.2 mA). The IF tail mirror typed 65 for 650 fails iip3, and gsm_margin at
four corners on the model (-14.8 to -10.7 dB), but at sf_cold the model bench stops on the faulted
quad's fit, so signoff counts no catch for that entry (signoff/pending). The start-up leg left open
fails wake_up, because the held zero state of power-down does not start the core without it. The
quad's layout with one switch half on the wrong IF net fails lvs in signoff/sr_quad.toml, and the
driver's layout with every cross-coupled pair's gate on its own drain fails lvs in
signoff/sr_lo_driver.toml. sr_quad, sr_lo_driver and sr_lo_balun each pass DRC in both of the kit's
decks and LVS.

The same run also printed these figures, which have no limit:
- vdda carries 18.67 mA and vddlo 6.30 mA at tt with the LO at 745 MHz, and vddlo 11.59 mA at
  1615 MHz
- both LO phases stay within 45.6 to 54.2% duty at 745 MHz over every sample
- 10 to 90% edges at the gates rise in 41.4 to 59.7 ps and fall in 34.0 to 47.5 ps over every
  sample at 745 MHz
- the RF fixture loses 0.61 dB into 200 ohm, which the IIP3 figure takes off the source power
- with en low, vddlo carries 6.14 uA of the 6.30 uA at tt and 21.5 of the 28.0 uA at ff_hot (mean
  over 10 to 60 ns with the LO running, part LO cycle included; at tt that part, not a static
  current, makes most of the figure)

### LO gate voltage

lo_path prints the peak of lo_p and lo_n, their settled high level (the local vddlo plus the gates'
median offset from it in the middle of each high interval) and the overshoot between the two. The
gates sit at vddlo for half of each cycle, so at vddlo 1.98 V (ff_hot) they settle near 1.977 V and
peak at 2.00 V in the worst sample. two_tone prints the largest voltage from a switch's gate to its
lower channel terminal over the two-tone window: 2.01 V at tt and 2.18 V at ff_hot. The SkyWater
SKY130 PDK documentation (Device Details, 1.8V NMOS FET, Operating Voltages where SPICE models are
valid) gives VGS and VDS of 0 to 1.95 V, so at the top of the supply range every 1.8 V device in the
LO path runs beyond the models' range for half of each cycle, whatever the driver does. Runs with a
1 pH vddlo feed showed that at least 95% of the overshoot of the unneutralised stage was its input
edge coupling through its gate-drain capacitance (doc/failures.md), which the neutralising
capacitors now cancel.

### Extracted quad against schematic

At tt and ss_cold, schematic from `signoff sim signoff/spruce_ring.toml two_tone lo_path --corner
tt,ss_cold --schematic` at commit db0fb09 and extracted from the CI run of commit d010e72. The schematic carries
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

### Extracted LO path against schematic

Nominal lo_path runs (no mismatch) at tt and ss_cold. The schematic columns are `signoff sim
signoff/spruce_ring.toml lo_path --corner tt,ss_cold --samples 0` at commit b27bf10, with the
driver's and the balun's schematics and their estimated output loads (20 fF on lo_dp and lo_dn,
10 fF on lo_bp and lo_bn) and the extracted quad. The extracted columns are the tt supply row of the
signoff run at commit 7850907 and the ss_cold nominal run of `make skew30` at the same commit, on
the extracted driver, balun and quad.

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted |
|---|---|---|---|---|
| Skew (ps) | 1.39 | 1.43 | 1.08 | 3.93 |
| Rise at lo_p and lo_n (ps) | 46.3 and 46.1 | 46.0 and 45.3 | 56.3 and 55.8 | 55.0 and 53.6 |
| Fall at lo_p and lo_n (ps) | 36.0 and 36.3 | 35.6 and 35.9 | 44.8 and 45.6 | 45.5 and 45.9 |
| Duty of lo_p and lo_n (%) | 51.3 and 48.8 | 50.9 and 49.0 | 49.8 and 50.3 | 47.8 and 51.6 |
| Isolation (dB) | 79.9 | 79.2 | 80.6 | 78.9 |
| Gate overshoot (mV) | 21.2 | 19.4 | 25.0 | 27.6 |
| Supply current (mA) | 24.52 | 24.96 | 18.11 | 18.51 |
| of which vddlo (mA) | 5.98 | 6.30 | 4.40 | 4.71 |

`make lo_driver_pairs` prints the extracted wiring of the driver's complementary nets, each pair
within 0.35% (3% allowed): chain_p1 and chain_n1 22.8 fF, chain_p2 and chain_n2 30.8 and 30.7 fF,
lo_dp and lo_dn 38.6 fF, slice_p and slice_n 29.0 fF, limit_p and limit_n 34.2 and 34.3 fF. The
balun's outputs carry 6.8 fF (lo_bp) and 6.9 fF (lo_bn), and the quad's gates 245.1 fF (lo_p) and
246.6 fF (lo_n). The driver's outputs carry twice the 20 fF of the schematic's estimate, nearly all
of it between the drain and source columns of stage 3 and its cross-coupled pair, which costs
0.32 mA of vddlo at tt. At ss_cold the skew grows by 2.9 ps with opposite offsets at the two edges
(+3.9 and -3.2 ps) and 2 points of duty, the mark of a duty error rather than a delay between the
phases. We take it for the same loss of slice swing that stalls the chains at 1615 MHz
(doc/failures.md); a run at 745 MHz with the driver's wiring removed was not made.

### Crossings

`make crossings` runs the whole circuit outside CI at eleven crossings of process, supply,
temperature and passives, including both supply splits, on the extracted LO path and quad, in both
bands and with the power-down current and the wake-up. At commit 7850907 no crossing misses a row
of the specification in GSM900 or comes within its guard. Three crossings with low resistors at
85 C fall under the project's 13.5 dBm IIP3 margin (+12.59 dBm at ff_hot_low_vdd), the rise at
ss_hot_low reaches 61.5 ps, and the IF pair and bleed sources run short of headroom there. In
DCS1800 the driver stalls at sf_cold and runs at 21% duty at ss_cold_low. Each is listed in
signoff/pending. The power-down current (mean over 10 to 60 ns with the LO running, part LO cycle
included) stays at or under 21.5 uA and the wake-up within 0.003 dB
at every crossing. doc/crossings.md holds every figure with its command.

`make buffer` runs the IF buffer alone with its bias, fed two tones at 160 and 180 MHz of
-12.5 dBm each from 100 ohm a side. No row uses this bench.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 1.62 to 1.98 V for bias, balun and IF buffer |
| vddlo | supply | 1.62 to 1.98 V for the LO driver and the quad's last stage, independent of vdda |
| vss | ground | common ground |
| en | input | enable, active high, CMOS levels of vdda; low puts the whole IP into power-down |
| lo_in | input | LO, 0 dBm from 50 ohm, 720 to 745 MHz (GSM900) or 1540 to 1615 MHz (DCS1800, not met at -40 C and 1.62 V), AC-coupled inside |
| rf_p, rf_n | input | RF from the external 1:2 balun tuned to the band, 200 ohm differential, DC 0 V; 890 to 915 or 1710 to 1785 MHz (DCS1800, not met at -40 C and 1.62 V) |
| if_p, if_n | output | 170 MHz IF into a 200 ohm differential SAW load |

## Building and checking

```
make          # netlists, layout and extraction, signoff on every configuration, the table
make test     # pytest for the measurement code, then the same
make crossings  # the crossings of the specification's ranges, both bands and the modes, outside CI
make skew30   # thirty mismatch samples of lo_path at SKEW_CORNER (default ss_cold)
make picture  # doc/CELL.png of each drawn cell from the GDS that signoff extract writes
make lo_driver_pairs  # extracted capacitance of the driver's complementary nets, within 3%
make return_loss p1db linearity lo_gates  # receiver figures outside CI (doc/datasheet.md)
make buffer   # the IF buffer alone at the four locked corners
make function_dcs_edges return_loss_dcs  # DCS1800 band edges and LO return loss, outside CI
make en_cycle power_down_split wake_leg_open  # power-down figures outside CI (doc/datasheet.md)
make plots    # the datasheet's plots from the runs above and a whole signoff run
```

`make netlists` writes build/netlist/CELL.spice from each xschem schematic. `make layout` runs
each script layout/CELL.tcl (sr_quad, sr_lo_driver, sr_lo_balun) in Magic batch and writes
build/layout/CELL.mag, and `make extract` has signoff extract each cell with its own configuration
and joins each device's fingers (spruce/merge_fingers.py), because the whole circuit ran five times
slower on Magic's finger-by-finger netlist. The benches in benches/ are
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
| Magic and netgen | the drawn cells' layout, their extraction and LVS (through signoff) |
| KLayout | DRC (through signoff) and the layout picture |
| signoff | the project's sign-off. Only its last line, SIGNOFF PASS, is signed off. |
| sky130A under PDK_ROOT | device models and xschem symbols |
| Python 3 with numpy, scipy, pytest and matplotlib | measurements, the model, the plots and the tests (requirements.txt) |

signoff reads signoff/spruce_ring.toml, which includes signoff/spruce_ring.limits.toml, a copy of
the locked limits, and signoff/sr_quad.toml, signoff/sr_lo_driver.toml and signoff/sr_lo_balun.toml,
each drawn cell on its own (kind analog). What is not met or not built yet is listed in signoff/pending, which .ci/run
prints.

## Folders

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol for each leaf cell |
| layout/ | the Magic scripts of the drawn cells (sr_quad.tcl, sr_lo_driver.tcl, sr_lo_balun.tcl) and picture.py |
| spice/ | spruce_ring.spice, the top level |
| benches/ | ngspice decks and the shared fixtures |
| spruce/ | Python measurements used as the benches' posts, the behavioural model and its bench |
| signoff/ | configurations, locked limits copy, open items, crossings/ |
| doc/ | datasheet, its plots and plots.py, design review, design failures, crossings |
| tests/ | pytest, cases/ (inputs written here), faults/ (planted bugs) |
