# spruce-ring datasheet

Spruce-ring is a resistive, double-balanced CMOS ring mixer on SKY130 for the receive path of a
GSM900 base station. It takes 890 to 915 MHz to a 170 MHz IF with a low-side LO at 720 to 745 MHz.
Its four nfet_01v8 switches carry no DC current, and their gates are driven rail to rail by an
on-chip LO chain from a 0 dBm sine, so the quad's linearity does not depend on LO power. The IF
leaves through a source-degenerated differential pair into a 200 ohm SAW filter. Nothing is
trimmed. The same circuit serves DCS1800 (1710 to 1785 MHz, LO 1540 to 1615 MHz low-side, the same
170 MHz IF) behind a 1:2 balun tuned to 1747.5 MHz, with no pin to select the band. It does not at
-40 C with a 1.62 V supply, where the drawn LO driver stalls on slow NMOS at every LO frequency run
there (1577.5 to 1615 MHz) and the DCS1800 rows are missed. A pin en puts the whole IP into
power-down.

```
 lo_in ─[sr_lo_balun]─ lo_bp/lo_bn ─[sr_lo_driver]─ lo_dp/lo_dn ─┐
  50 ohm   CG / CS                  differential limiter,       │
             │                      tapered chains,             ▼
             │                      cross-coupled pairs   ┌──────────────────┐
       nbias, vcg, vcs                                    │ sr_quad (drawn)  │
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

| Cell | View | Contents |
|---|---|---|
| sr_bias | schematic | beta multiplier, current-sensing start-up, lvt converter for the IF tail, replicas, en buffer and power-down holds |
| sr_lo_balun | layout (layout/sr_lo_balun.tcl), extracted, 19,078 um2 | 62 ohm shunt, common-gate and common-source devices, resistor loads |
| sr_lo_driver | layout (layout/sr_lo_driver.tcl), extracted, 68,655 um2 | differential limiter, two tapered inverter chains, cross-coupled pairs, decoupling, en level shifter into vddlo, power-down switches and clamps |
| sr_quad | layout (layout/sr_quad.tcl), extracted, 3,586 um2 | last LO inverter of each phase, neutralising finger capacitors, four ring switches, dummies |
| sr_if_buffer | schematic | 300 ohm terminations, low-pass, MIM coupling, degenerated pair, loads with degenerated PMOS bleed, power-down holds |

![Drawn quad](sr_quad.png)
![Drawn LO driver](sr_lo_driver.png)
![Drawn LO balun](sr_lo_balun.png)

The driver's area is set by its 61 decoupling MIM units of 30 um, which cover the devices, and the
balun's by its 11 coupling units.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 1.62 to 1.98 V for bias, balun and IF buffer |
| vddlo | supply | 1.62 to 1.98 V for the LO driver and the quad's last stage, independent of vdda |
| vss | ground | common ground (exposed pad) |
| en | input | enable, active high, CMOS levels of vdda; low puts the whole IP into power-down |
| lo_in | input | LO, 0 dBm from 50 ohm, 720 to 745 MHz (GSM900) or 1540 to 1615 MHz (DCS1800, not met at -40 C and 1.62 V), AC-coupled inside |
| rf_p, rf_n | input | RF from an external 1:2 balun tuned to the band, 200 ohm differential, DC 0 V; 890 to 915 or 1710 to 1785 MHz (DCS1800, not met at -40 C and 1.62 V) |
| if_p, if_n | output | 170 MHz IF into a 200 ohm differential SAW load |

## Power-down

With en low every block is held off and no static current path remains:
- sr_bias holds its beta multiplier off (pg to vdda, ng and nbias to vss), holds the start-up sense
  node so that the injection device stays off, and pulls the replicas' mirror to vdda. It buffers en
  into enable and disable at vdda levels for the other blocks.
- sr_lo_balun draws nothing once its gate biases fall with the bias; its outputs rest at vdda.
- sr_lo_driver takes enable and disable into vddlo through a cross-coupled level shifter, so that
  neither domain's buffer carries crowbar current when vdda and vddlo sit 0.36 V apart either way.
  Its limiter's mirror and tail are held off, the trip replica is cut by a series switch, each
  slicer bias resistor is opened by a series switch, and the slicer inputs are clamped to opposite
  rails, so that the two chains rest in complementary states (lo_dp high, lo_dn low), which the
  cross-coupled pairs accept. Dummy clamps give each slice node the same drains.
- sr_quad carries no current, since the IF buffer and the balun are off.
- sr_if_buffer holds its tail mirror and bleed bias off; its outputs rest at vdda through the loads.

When en rises the bias starts from its held zero state through the start-up leg; the wake-up row
judges the conversion gain 0.5 us after en rises against the settled circuit's.

## Operating conditions

| Condition | Range | Notes |
|---|---|---|
| vdda, vddlo | 1.62 to 1.98 V each | the two may differ by up to 0.36 V either way |
| Temperature | -40 to 85 C | |
| RF | 890 to 915 MHz | through a tuned 1:2 balun of Q 20 from 50 ohm |
| LO | 720 to 745 MHz, 0 dBm from 50 ohm | -3 and +3 dBm run at ss_cold and ff_hot (doc/crossings.md) |
| RF, DCS1800 | 1710 to 1785 MHz | through a tuned 1:2 balun of Q 20 at 1747.5 MHz; not met at -40 C and 1.62 V |
| LO, DCS1800 | 1540 to 1615 MHz, 0 dBm from 50 ohm | the LO chains stall at -40 C and 1.62 V (DCS1800 table) |
| en | CMOS levels of vdda, active high | driven through 100 ohm with a real edge in every bench |
| IF | 170 MHz into 200 ohm differential | |
| Supply current, GSM900 | 24.5 mA at tt (vdda 18.5, vddlo 6.0 mA) | 17.1 to 35.8 mA over the corners and samples |
| Supply current, DCS1800 | 29.5 mA at tt with the LO at 1615 MHz (vdda 18.5, vddlo 10.9 mA) | 21.3 to 41.7 mA over the corners and samples |
| Supply current, power-down | 6.30 uA at tt | 5.70 to 27.96 uA over the corners; mean over 10 to 60 ns with the LO running, part LO cycle included (Power-down and wake-up) |

The quad's channels sit at 0 V, so an on-switch sees its whole gate voltage, and the gates sit at
vddlo for half of each cycle. With vddlo at 1.98 V (ff_hot) they settle at 1.977 V and peak at
2.006 V in the worst sample, and over the two-tone window a switch sees up to 2.18 V from its gate
to its lower channel terminal (2.01 V at tt). The SkyWater SKY130 PDK documentation (Device Details,
1.8V NMOS FET, Operating Voltages where SPICE models are valid) gives VGS and VDS of 0 to 1.95 V.
At the top of the supply range every 1.8 V device in the LO path therefore runs beyond the models'
range for half of each cycle, whatever the driver does. No reliability rating of the gate oxide was
checked. What the driver controls is the overshoot above the settled level, 17 to 28 mV over the
corners (the lo_overshoot row).

## Performance

The figures come from `make signoff` (signoff run of every configuration in signoff/) at commit
7850907 on this machine (8 cores). Every whole-circuit figure simulates sr_quad, sr_lo_driver and
sr_lo_balun from their layouts (Magic's capacitance-only extraction, fingers joined) with sr_bias and
sr_if_buffer as schematics. signoff labels these figures "on the schematic", because two of the five
blocks are not drawn, and this sheet calls them "extracted LO path and quad". The model's figures come from the command benches `model`
and `model_dcs` in the same run, which fit spruce/model.py to block runs of the same netlists at
each corner.

| Corner | Process | vdda = vddlo | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| sf_cold | sf | 1.62 V | -40 C | high (a crossing kept as a corner) |

### GSM900

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | Source |
|---|---|---|---|---|---|---|---|
| Input IP3 (two_tone), dBm | at least +10 | +15.15 | +14.50 | +14.15 | +14.32 | +14.75 | extracted LO path and quad |
| Input IP3, stretch, dBm | at least +15 at tt | +15.15 | | | | | extracted LO path and quad |
| Transducer gain (two_tone), dB | at least -5 | -1.93 | -2.63 | -3.24 | -1.28 | -2.61 | extracted LO path and quad |
| Conversion gain, 890 to 915 MHz (function), dB | at least -5 | -1.67 to -1.66 | -2.31 | -2.92 to -2.91 | -1.05 to -1.04 | -2.31 to -2.30 | extracted LO path and quad |
| LO-to-IF isolation, worst of 8 samples (lo_path), dB | at least 35 | 77.2 | 76.8 | 78.8 | 75.2 | | extracted LO path and quad |
| LO skew at the quad gates, worst of 8 samples (lo_path), ps | at most 15 | 2.10 | 4.53 | 2.09 | 4.17 | | extracted LO path and quad |
| Supply current (lo_path), mA | at most 30 at tt | 24.96 | | | | | extracted LO path and quad |
| Start-up ratio, ramps 10 ns to 10 us (startup) | 0.98 to 1.02 | 1.0000 | 1.0000 to 1.0001 | 0.9999 to 1.0000 | 1.0000 to 1.0001 | 1.0000 to 1.0001 | extracted LO path and quad |
| Start-up leg current (startup), % | at most 1 | under 1e-5 | under 1e-5 | under 1e-5 | 3.8e-6 | under 1e-5 | extracted LO path and quad |
| Bias loop gain margin (bias_loop), dB | at least 2 | 4.66 | 4.99 | 4.55 | 4.32 | 5.02 | extracted LO path and quad |
| Model against transistor conversion gain (model), dB | at most 0.5 at tt | 0.013 | 0.004 | 0.017 | 0.012 | 0.008 | model and extracted LO path and quad |
| GSM intermodulation margin (model), dB | at least 8.4 | 18.9 | 17.1 | 15.7 | 18.2 | 17.6 | model |
| IIP3 margin (two_tone), dBm, project's own | at least +13.5 | +15.15 | +14.50 | +14.15 | +14.32 | +14.75 | extracted LO path and quad |
| Gain margin (two_tone), dB, project's own | at least -4.5 | -1.93 | -2.63 | -3.24 | -1.28 | -2.61 | extracted LO path and quad |
| Supply current, nominal and worst of 8 samples (lo_path), mA, project's own | at most 26.5 and 27.5 at tt | 24.96 and 26.65 | | | | | extracted LO path and quad |
| Gate overshoot above its settled level (lo_path), mV, project's own | at most 30 | 19.4 | 27.6 | 20.3 | 24.2 | 26.2 | extracted LO path and quad |
| Rise of lo_p and lo_n, 10 to 90% (lo_path), ps, project's own | at most 60 | 46.0 | 55.0 | 59.3 | 42.7 | 54.2 | extracted LO path and quad |
| Noise figure estimate (model), dB, project's own | at most 13 | 13.9 | 13.3 | 15.2 | 14.3 | 13.3 | model, open |
| Quad alone, IIP3 (sr_quad.toml, quad), dBm | at least +20 | +23.98 | | +20.67 | +25.28 | | extracted quad (Magic's netlist) |
| Driver alone, skew into the extracted quad (sr_lo_driver.toml, lo_driver), ps | at most 15 | 1.34 | | 5.78 | 1.23 | | extracted driver and quad |
| Balun alone, amplitude ratio of lo_bp to lo_bn (sr_lo_balun.toml, lo_balun), dB | within 1 | 0.035 | | 0.035 | 0.194 | | extracted balun |

### DCS1800

Every row here is the project's own (signoff/spruce_ring.toml). The fixture is the GSM one retuned
to 1747.5 MHz (Q 20, 1:2), the two tones sit at 1750 and 1770 MHz with the LO at 1590 MHz, and
lo_path_dcs runs the LO at 1615 MHz, the top of the band, where the LO path is hardest pressed.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | Source |
|---|---|---|---|---|---|---|---|
| Input IP3 (two_tone_dcs), dBm | at least +10 | +15.62 | **+0.89** | +13.88 | +15.23 | **-7.26** | extracted LO path and quad |
| Transducer gain (two_tone_dcs), dB | at least -5 | -1.88 | **-60.21** | -3.21 | -1.28 | **-14.34** | extracted LO path and quad |
| Conversion gain at 1747.5 MHz (function_dcs), dB | at least -5 | -1.64 | **-60.75** | -2.90 | -1.08 | **-10.49** | extracted LO path and quad |
| LO skew at 1615 MHz, worst of 8 samples (lo_path_dcs), ps | at most 6.9 | 0.52 nominal | **no figure in 6 samples**, 7.79 | | 1.29 | | extracted LO path and quad |
| LO-to-IF isolation at 1615 MHz, worst of 8 samples (lo_path_dcs), dB | at least 35 | | **no figure in 6 samples** | | 74.6 | | extracted LO path and quad |
| Supply current at 1615 MHz (lo_path_dcs), mA | at most 33 at tt | 30.26 | | | | | extracted LO path and quad |
| Model against transistor conversion gain (model_dcs), dB | at most 0.5 at tt | 0.015 | no fit | 0.016 | 0.022 | 9.78 | model and extracted LO path and quad |
| DCS1800 intermodulation margin (model_dcs), dB | at least 8.7 | 19.1 | **no fit** | 15.8 | 18.2 | **-16.8** | model |

Figures in bold miss their rows. With the drawn driver the LO chains stall at the two cold corners
at 1.62 V, with the LO at 1577.5 MHz (function_dcs), 1590 MHz (two_tone_dcs) and 1615 MHz, where
the extracted wiring of the limiter, slice and chain nets leaves stage 1 too little swing to flip
its cross-coupled pair (doc/failures.md, Drawn driver stalls at 1615 MHz
at the cold corners). These six rows are open in signoff/pending. At 1615 MHz and tt the supply
current splits into 18.67 mA on vdda and 11.59 mA on vddlo, 0.79 mA more than on the driver's
schematic. At ff_hot the eight samples keep 50.3 to 51.1% duty at 1615 MHz.

### Power-down and wake-up

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | Source |
|---|---|---|---|---|---|---|---|
| Supply current with en low and the LO running (power_down), uA | at most 10 at tt, 100 at every corner | 6.30 | 5.70 | 5.90 | 27.96 | 5.77 | extracted LO path and quad |
| of which vddlo, uA | | 6.14 | 5.68 | 5.46 | 21.49 | 5.68 | extracted LO path and quad |
| Gain 0.5 us after en rises, against the settled run (wake_up), dB | at most 0.5 | 0.0006 | 0.0009 | 0.0005 | 0.0004 | 0.0013 | extracted LO path and quad |
| Wake-up time (wake_up), ns | | 175 | 250 | 225 | 125 | 250 | extracted LO path and quad |

The power-down current is the mean over 10 to 60 ns of a transient that starts from the .op with en
low and the LO running. The wake-up deck runs once from the .op with en high (the settled reference)
and once with en rising at 20 ns from power-down, both with the LO and a -20 dBm RF tone. The
wake-up time is the start of the first 50 ns window after en rises from which every later window's
gain lies within 0.5 dB of the reference. Most of the power-down current at ff_hot is leakage of the
driver's wide devices on vddlo. The 50 ns window spans 37.25 LO cycles, so each figure includes part
of a cycle of the AC current that the LO's ground return drives through the vddlo decoupling. At tt
and at the slow corners that part, not a static current, makes most of the figure, and the vddlo
split says nothing about a path on vddlo.

![Wake-up at every corner](wake_up.png)

### Figures without a row

The same run printed these figures, which no row holds:

| Figure (bench) | Range over the corners and samples | Note |
|---|---|---|
| Duty of each LO phase at the gates, 745 MHz (lo_path) | 45.6 to 54.2% | |
| 10 to 90% rise at lo_p and lo_n over the samples (lo_path) | 41.4 to 59.7 ps | the rows hold the nominal runs |
| 10 to 90% fall (lo_path) | 34.0 to 47.5 ps | |
| Gate overshoot over the samples (lo_path) | 19.1 to 27.8 mV | the row holds the nominal runs |
| Gate voltage at lo_p and lo_n (lo_path) | -0.03 to 2.00 V | see Operating conditions |
| Switch gate to lower channel terminal, two-tone window (two_tone) | 1.83 to 2.18 V | see Operating conditions |
| Supply current (lo_path) | 23.8 to 26.6 mA at tt, 17.4 to 36.4 mA over the corners | vddlo 4.6 to 9.3 mA of it |
| Gate overshoot at 1615 MHz (lo_path_dcs) | 31.7 to 62.3 mV | no row at 1615 MHz |
| RF fixture loss into 200 ohm (two_tone) | 0.61 dB | the IIP3 row takes it off the source power |

Every row of the specification is met on the extracted LO path and quad. The noise figure row misses
at every corner and stays open in signoff/pending with its best figure, and so do the six DCS1800
rows at the cold corners. The skew and isolation rows run eight fixed-seed mismatch samples at the
four locked corners (at ss_cold and ff_hot in DCS1800) and do not run at sf_cold. The model rows bind
at tt only and are printed at every corner. The lo_path rows of the project run without mismatch.
sr_quad, sr_lo_driver and sr_lo_balun each pass DRC in both of the kit's decks and LVS in their own
configurations. The two-tone reading at tt falls on one of two start states of the LO chains
(doc/failures.md, signoff/pending).

## Planted faults

| Fault | Slip | Caught by, in the same run |
|---|---|---|
| if_inputs_joined | the buffer's second input typed as if_qp | function_tt |
| start_sense_on_vss | the start-up sense device's gate labelled vss, holding the leg on | startup_release at every corner |
| if_tail_digit_dropped | the IF tail mirror typed 65 for 650 | gsm_margin at tt, ss_cold, ss_hot and ff_hot (model), and iip3 as a second entry; at sf_cold the model bench stops on the faulted quad's fit, so signoff counts no catch (a listed miss in signoff/pending) |
| quad_half_wrong_if | one half of a switch wired to the other IF net in layout/sr_quad.tcl | lvs of signoff/sr_quad.toml |
| driver_pair_same_phase | every cross-coupled pair of the driver with its gate on its own drain track in layout/sr_lo_driver.tcl | lvs of signoff/sr_lo_driver.toml |
| slice_clamp_to_vddlo | the source of the power-down clamp on slice_p labelled vddlo, copied from the PMOS clamp beside it, in the driver's schematic and its layout | power_down_current_tt (11.2 mA with en low at tt, nothing changes with en high) |
| start_leg_open | the start-up injection device's drain left open | wake_up: the bias never wakes from power-down (a supply ramp still starts it) |

In the signoff run of commit 7850907 the tail fault gave GSM margins of -14.8 to -10.7 dB on the
model at four corners. In the run of commit da41257 it gave IIP3 of -1.4 to +1.1 dBm on the transistors over the five corners, and the model's own IIP3
followed the faulted circuit (-1.9 to +0.6 dBm). The joined inputs gave -254 to -239 dB of gain, and
the held start-up leg 36 to 53% of the core current with ratios of 0.80 to 0.99.

## Behavioural model

spruce/model.py is the chain as envelopes at the carrier: the fixture's transfer into the IP's
measured input impedance, the quad as a commutating network whose LO switching function carries
the measured duty of each phase and the delay of one phase against the other, the quad's own cubic,
the IF low-pass at the IF and at the sum tones, and the buffer's polynomial y = a1 x + a3 x^3 +
a5 x^5 acting on the gate voltage, including the cross terms with the sum tones that the low-pass
lets through (7.2 to 10.4 dB further down than the IF at the gates). The command bench fits every
block with its neighbours attached: the quad in the whole circuit, driven from 50 ohm through the
same RF fixture as the chain and read at if_qp and if_qn, the buffer alone from those nodes to its
200 ohm load at two levels, the fixture loaded by the measured input impedance, and the LO timing
from the same whole-circuit run.

| Figure (model bench) | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|
| Model conversion gain at 902.5 MHz, dB | -1.66 | -2.32 | -2.90 | -1.04 | -2.31 |
| Transistor conversion gain, -20 dBm, dB | -1.67 | -2.33 | -2.92 | -1.05 | -2.32 |
| Model IIP3 at -10 dBm a tone, dBm | +14.86 | +14.23 | +13.48 | +13.90 | +14.40 |
| Transistor IIP3, two_tone bench (30 to 80 ns), dBm | +15.04 | +14.57 | +13.66 | +14.07 | +14.76 |
| Transistor IIP3 read over 80 to 130 ns, circuit of commit db0fb09, dBm | +15.47 | +14.89 | | | |
| Quad's own IIP3 at the terminals (model fit), dBm | +23.8 | +20.6 | +19.8 | +24.0 | +22.0 |
| Fixture loss into the IP's input impedance, dB | 1.04 | 1.02 | 0.98 | 1.06 | 1.01 |
| Switch on-resistance, ohm | 9.7 | 9.6 | 14.2 | 9.6 | 8.4 |

The settled row comes from `make linearity` (the two-tone deck run to 130 ns, at tt and ss_cold
only) on the circuit of commit db0fb09, before the power-down devices and the driver's 1615 MHz
changes, and was not run again. The model's IIP3 lies 0.17 to 0.36 dB below the two-tone bench at
every corner. The bench's 30 ns of settling, which the specification fixes,
leaves a slow transient of the buffer's gate bias in the IM3 bins, so the locked figure reads 0.2 to
0.4 dB below the settled circuit at -10 dBm and 2.2 to 2.5 dB below it at -20 dBm. The buffer's fit
is read after 80 ns for the same reason (doc/failures.md). The model is flat over the band: it uses
the fixture's response at each GSM channel but the quad and buffer as measured at 902.5 MHz, and it
counts the sum tones and not the products about the third LO harmonic in the buffer's cubic.

## GSM intermodulation test

The model runs the test of the specification: the wanted channel at the low (890.2 MHz), middle
(902.4 MHz) and high (914.8 MHz) channels, a CW interferer 800 kHz above it and a GMSK interferer
(BT 0.3, 270.833 kbit/s, seeded bits) 1600 kHz above it, both at -43 dBm at the antenna behind a
15 dB LNA. The product is the power that the nonlinear terms put into the 200 kHz wanted channel,
referred to the antenna through the model's conversion gain and the LNA. The wanted signal is left
out, so that the product stands alone.

| Corner | Worst product at the antenna | Margin to -113 dBm |
|---|---|---|
| tt | -132.0 dBm | 19.0 dB |
| ss_cold | -130.2 dBm | 17.2 dB |
| ss_hot | -128.7 dBm | 15.7 dB |
| ff_hot | -131.3 dBm | 18.3 dB |
| sf_cold | -130.6 dBm | 17.6 dB |

The row's limit is the margin that a stage with an IIP3 of exactly +10 dBm at the IP's terminals
gives in the same test. For two CW interferers of power P at the terminals the product is
3 P - 2 IIP3, so the margin is 6 + 2 L dB, with L the fixture's loss. The GMSK interferer keeps 4%
of the product outside the channel, which adds 0.18 dB. The 300 ohm terminations raised the
fixture's loss into the IP, and with the largest loss of the run, 1.061 dB at ff_hot,
spruce.model.gsm_margin_limit gives 8.30 dB, so the row asks 8.4 dB. Each dB of IIP3 moves the margin by 2 dB.

## DCS1800 intermodulation test

model_dcs runs the same test with the DCS1800 channel plan: the wanted channel at 1710.2, 1747.4 and
1784.8 MHz, the CW interferer 800 kHz and the GMSK interferer 1600 kHz above it, behind the same
15 dB LNA and with the same -113 dBm reference (3GPP TS 45.005, Radio transmission and reception,
Section 6.2 gives -104 dBm for the DCS 1800 BTS sensitivity). The interferers still stand at the
GSM 900 level of -43 dBm, because the DCS 1800 BTS entry of Section 5.3 could not be read here. The
paper Silicon chips for GSM base station receivers (Table III) gives -49 dBm for a normal DCS 1800
BTS, so the products at -43 dBm stand 18 dB above those at that level (signoff/pending,
dcs_intermodulation_level).

| Corner | Worst product at the antenna | Margin to -113 dBm | Model IIP3 at 1750 and 1770 MHz | Fixture loss into the IP |
|---|---|---|---|---|
| tt | -132.1 dBm | 19.1 dB | +14.82 dBm | 1.21 dB |
| ss_cold | -130.7 dBm | 17.7 dB | +14.32 dBm | 1.23 dB |
| ss_hot | -128.6 dBm | 15.6 dB | +13.29 dBm | 1.19 dB |
| ff_hot | -131.4 dBm | 18.4 dB | +14.05 dBm | 1.20 dB |
| sf_cold | -130.5 dBm | 17.5 dB | +14.27 dBm | 1.18 dB |

The row's limit follows as for GSM900. With the largest loss of the run, 1.227 dB at ss_cold, the
margin that +10 dBm at the terminals gives is 6 + 2 L + 0.18 = 8.63 dB, so the row asks 8.7 dB. The
noise figure estimate in DCS1800 is 13.1 to 15.2 dB over the corners (model_dcs), with no row.

## Noise figure estimate

ngspice has no periodic noise analysis, so the noise figure is an estimate. It combines .noise runs
of the buffer with its bias, the balun and the fixture with the switches' on-resistance and the
model's conversion gains. It is the single-sideband figure from the 50 ohm source with the fixture
included, and it counts the source noise folded in from the image band (562.5 MHz) and from the
bands about the third LO harmonic (2027.5 and 2367.5 MHz), each weighted by the fixture's response
there. The buffer's own noise is split by device from the same .noise run (one point a summary) and
printed by the model bench as each source's share of the output noise.

| Share of the output noise (model bench), % | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|
| Source, RF band | 4.6 | 5.2 | 3.5 | 4.4 | 5.3 |
| Source, image band | 7.1 | 8.0 | 5.4 | 6.7 | 8.0 |
| Source, bands about 3 f_LO | 0.7 | 0.7 | 0.5 | 0.7 | 0.8 |
| Switch on-resistance | 1.3 | 1.1 | 1.7 | 1.4 | 1.0 |
| Buffer: 300 ohm terminations | 6.6 | 5.2 | 5.2 | 8.2 | 5.2 |
| Buffer: low-pass series resistors | 15.4 | 14.3 | 14.4 | 16.1 | 14.5 |
| Buffer: gate bias resistors | 2.7 | 2.1 | 2.0 | 3.6 | 2.1 |
| Buffer: bleed sources and their degeneration | 22.7 | 23.2 | 24.3 | 21.9 | 23.2 |
| Buffer: loads | 3.7 | 3.9 | 4.2 | 3.5 | 3.9 |
| Buffer: pair and its degeneration | 35.1 | 36.2 | 38.8 | 33.5 | 36.2 |
| Noise figure estimate, dB | 13.9 | 13.3 | 15.2 | 14.3 | 13.3 |

The tail, its mirrors and sr_bias add nothing at the output, because their noise is common to both
sides, and the balun's noise reaches the IF through the LO leakage alone (under 1e-6 %). The buffer
still makes 85 to 89% of the output noise. The pair with its 29 ohm of degeneration is the largest
part; it was chosen for the intercept at 15 mA (gm R_S about 2.6), and less degeneration would cost
IIP3 at ss_hot, where the margin row has 0.4 dB left. The fixture passes the image band better than
the RF (1.05 against 0.85 at tt), so the folded image adds more than the wanted band. The project's
13 dB row is missed at every corner by 0.3 to 2.2 dB and stays open in signoff/pending, with the
attempts in doc/failures.md. Behind a 15 dB LNA the estimate adds 0.75 (tt) to 1.03 (ss_hot) to the
receiver's noise factor, so an LNA of 1 dB noise figure would give a cascade of about 3.0 to 3.6 dB.

## Receiver figures outside CI

These run from make targets and gate nothing. They ran on the circuit and extracted quad of commit
db0fb09, without mismatch. The LO column predates the drawn balun, which matches lo_in less well than
the column shows.

| Corner | RF return loss at the fixture's 50 ohm input | LO return loss at lo_in, 0 dBm | Input impedance at rf_p/rf_n | Input P1dB at 902.5 MHz (source power) |
|---|---|---|---|---|
| tt | 13.0 dB | 19.7 dB | 136.4 - j80.8 ohm | +4.2 dBm |
| ss_cold | 12.9 dB | 20.0 dB | 141.6 - j87.0 ohm | +4.2 dBm |
| ss_hot | 13.0 dB | 17.3 dB | 150.2 - j90.4 ohm | +3.7 dBm |
| ff_hot | 13.2 dB | 18.0 dB | 131.2 - j75.2 ohm | +3.2 dBm |
| sf_cold | 13.1 dB | 20.2 dB | 141.1 - j83.5 ohm | +4.1 dBm |

Return loss comes from `make return_loss` (902.5 MHz at -20 dBm, LO 732.5 MHz at 0 dBm), and P1dB
from `make p1db`, one tone at -20 to +10 dBm, interpolated between the runs that straddle the 1 dB
point. The low-pass in front of the buffer loads the IF port at the sum frequency, which the
commutation shows to the RF port, which sets the input impedance's real part near 140 ohm and the RF
return loss near 13 dB. `make linearity` runs the
two-tone bench at -20, -15 and -10 dBm at tt and ss_cold, to 130 ns, for the plot below.

### DCS1800 band edges and return loss

`make function_dcs_edges` and `make return_loss_dcs` ran on the circuit of commit da41257, without
mismatch, with the fixture centred at 1747.5 MHz. They predate the drawn balun and driver and were not
run again on them. At ss_cold and sf_cold the drawn driver stalls at every LO frequency run on it
(1577.5 to 1615 MHz, DCS1800 table), so those two rows do not describe the landed circuit. The LO
return loss at lo_in comes from the LO at
1540, 1577.5 and 1615 MHz at 0 dBm, and the RF return loss and input impedance from the same runs.

| Corner | Conversion gain at 1710 and 1785 MHz | LO return loss, 1540 to 1615 MHz | RF return loss at the fixture's 50 ohm input |
|---|---|---|---|
| tt | -1.63 and -1.68 dB | 27.3 to 27.9 dB | 15.4 to 15.8 dB |
| ss_cold | -2.23 and -2.29 dB | 24.7 to 24.9 dB | 18.3 to 18.8 dB |
| ss_hot | -2.86 and -2.92 dB | 18.9 dB | 19.6 to 20.2 dB |
| ff_hot | -1.06 and -1.12 dB | 24.3 to 24.8 dB | 13.5 to 13.9 dB |
| sf_cold | -2.22 and -2.27 dB | 25.4 to 25.6 dB | 17.0 to 17.5 dB |

## Plots

doc/plots.py generates these from signoff's spec/values.csv and the run folders (`make plots`).
gain_band.png and wake_up.png come from the signoff run at commit da41257. linearity.png,
lo_gates.png and p1db.png come from the make targets on the circuit of commit db0fb09, before the
power-down devices and the driver's changes for 1615 MHz, and were not made again.

- doc/gain_band.png: conversion gain at 890, 902.5 and 915 MHz at every corner (function rows).
- doc/linearity.png: fundamental and IM3 at the IF load against the source power a tone; points
  from `make linearity` read over 80 to 130 ns, lines from the model of each corner's run.
- doc/lo_gates.png: lo_p and lo_n over three LO cycles at tt and ss_cold (`make lo_gates`, no
  mismatch).
- doc/p1db.png: gain against source power at every corner (`make p1db`).
- doc/wake_up.png: IF output and supply current as the IP wakes at tt, ss_cold and ff_hot (the
  wake_up runs of the signoff run at commit da41257).
- doc/sr_quad.png, doc/sr_lo_driver.png and doc/sr_lo_balun.png: the drawn cells (`make picture`).

![Conversion gain across the band](gain_band.png)
![Fundamental and IM3](linearity.png)
![LO at the quad gates](lo_gates.png)
![Compression](p1db.png)

## Power-down figures outside CI

These run from make targets at the five corners of the table above and gate nothing. They ran on
the circuit of commit da41257.

- `make en_cycle` takes en low, high, low and high again (rising at 20 and 820 ns) with the LO and an
  RF tone running. The second wake-up reaches the first one's gain within 0.0004 dB, its supply
  current within 0.007% and the same nbias and vcm_if to 0.2 mV at every corner, so no cycle leaves
  the bias at zero.
- `make power_down_split` runs the power-down current where vdda and vddlo sit 0.36 V apart. It reads
  5.49 uA at split_a_high (vdda 1.98 V, vddlo 1.62 V) and 7.16 uA at split_lo_high (vdda 1.62 V,
  vddlo 1.98 V), each the mean over 10 to 60 ns with the LO running, part LO cycle included
  (Power-down and wake-up).
- `make wake_leg_open` runs the wake-up on a copy with the start-up injection device's drain left
  open (tests/faults/start_leg_open.patch). The bias never wakes at tt, ss_cold, ss_hot and sf_cold
  (0.05 to 0.97 mA of supply current and -89 to -112 dB of gain 0.5 us after en rises), and wakes by
  leakage at ff_hot, in 225 ns. A supply ramp starts the core without its leg, but the held zero
  state does not, so the planted fault start_leg_open is now judged by the wake_up row.

## Crossings and design review

The crossings of the specification's ranges (eleven of them, both supply splits included) run
outside CI by `make crossings`, on the drawn LO path and quad of commit 7850907, in both bands and
with the power-down current and the wake-up. In GSM900 no crossing misses a row of the specification
or comes within 0.5 dB, 1 ps or 0.005 of one. Against the project's own rows, the IIP3 falls to
+12.59 to +13.07 dBm at the three crossings with low resistors at 85 C (ff_hot_low_vdd, ss_hot_low,
split_lo_high) and the rise of lo_p reaches 61.5 ps at ss_hot_low. In DCS1800 the driver stalls at
sf_cold and runs at 21% duty at ss_cold_low, as at the cold corners in CI. Each is listed in
signoff/pending. doc/crossings.md holds every figure with its command, and
doc/design_review.rst keeps the faults found in the plan with the test or run that covers each.

## Not covered

- sr_bias and sr_if_buffer are not drawn, so their wiring is the schematics' estimated loads. The
  wires between the blocks (lo_bp and lo_bn, lo_dp and lo_dn) wait for the assembly's layout.
- The quad's neutralising capacitors are metal finger structures drawn in layout/sr_quad.tcl. The
  schematic names them in a note only, so `--schematic` runs leave them out and LVS does not compare
  them, and the capacitance-only extraction gives them at nominal metal, so their spread over the
  process is not simulated.
- The noise figure is an estimate from .noise, not a periodic noise analysis. It leaves out the
  bands about the fifth and higher LO harmonics and the switches' flicker noise.
- The GSM test covers intermodulation alone. Blocking, reciprocal mixing with LO phase noise and
  the wanted signal's own degradation are not modelled.
- Return loss and P1dB ran without mismatch and at one RF frequency, and the LO return loss at
  0 dBm only.
- The two-tone bench's 30 ns of settling reads the IIP3 conservatively, by 0.2 to 0.4 dB at -10 dBm
  and by 2.2 to 2.5 dB at -20 dBm a tone (`make linearity`, tt and ss_cold).
- The DCS1800 intermodulation test takes its interferers at the GSM 900 level, because Section 5.3
  of 3GPP TS 45.005 could not be read here.
- The wake-up and power-down benches run without mismatch. No bench separates the level shifter's
  current with en high at the split-supply crossings.
- Open in signoff/pending, with their figures: the noise figure estimate above 13 dB, the six
  DCS1800 rows at the cold corners on the drawn driver, the rise at ss_hot_low, the IIP3 margin and
  the IF pair's, tail's and bleed sources' headroom at the low-resistor crossings, the switches'
  on-resistance above the plan's budget, the DCS 1800 interferer level, the two start states of the
  two-tone reading at tt, and the IF tail fault's miss at sf_cold.
- No ESD protection.
