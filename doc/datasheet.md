# spruce-ring datasheet

Spruce-ring is a resistive, double-balanced CMOS ring mixer on SKY130 for the receive path of a
GSM900 base station. It takes 890 to 915 MHz to a 170 MHz IF with a low-side LO at 720 to 745 MHz.
Its four nfet_01v8 switches carry no DC current, and their gates are driven rail to rail by an
on-chip LO chain from a 0 dBm sine, so the quad's linearity does not depend on LO power. The IF
leaves through a source-degenerated differential pair into a 200 ohm SAW filter. Nothing is
trimmed.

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
                                      300 ohm termination, IF low-pass, coupling,
                                      degenerated NMOS pair, R loads with bleed ─▶ if_p/if_n (200 ohm SAW)
```

| Cell | View | Contents |
|---|---|---|
| sr_bias | schematic | beta multiplier, current-sensing start-up, lvt converter for the IF tail, replicas |
| sr_lo_balun | schematic | 62 ohm shunt, common-gate and common-source devices, resistor loads |
| sr_lo_driver | schematic | differential limiter, two tapered inverter chains, cross-coupled pairs, decoupling |
| sr_quad | layout (layout/sr_quad.tcl), extracted | last LO inverter of each phase, four ring switches, dummies |
| sr_if_buffer | schematic | 150 ohm terminations, low-pass, MIM coupling, degenerated pair, loads with PMOS bleed |

![Drawn quad](sr_quad.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 1.62 to 1.98 V for bias, balun and IF buffer |
| vddlo | supply | 1.62 to 1.98 V for the LO driver and the quad's last stage, independent of vdda |
| vss | ground | common ground (exposed pad) |
| lo_in | input | LO, 0 dBm from 50 ohm, 720 to 745 MHz, AC-coupled inside |
| rf_p, rf_n | input | RF from an external 1:2 balun, 200 ohm differential, DC 0 V |
| if_p, if_n | output | 170 MHz IF into a 200 ohm differential SAW load |

## Operating conditions

| Condition | Range | Notes |
|---|---|---|
| vdda, vddlo | 1.62 to 1.98 V each | the two may differ by up to 0.36 V either way |
| Temperature | -40 to 85 C | |
| RF | 890 to 915 MHz | through a tuned 1:2 balun of Q 20 from 50 ohm |
| LO | 720 to 745 MHz, 0 dBm from 50 ohm | -3 and +3 dBm run at ss_cold and ff_hot (doc/crossings.md) |
| IF | 170 MHz into 200 ohm differential | |
| Supply current | 29.1 mA at tt | 20 to 41 mA over the corners |

The quad's channels sit at 0 V, so an on-switch sees its whole gate voltage. With vddlo at 1.98 V
the gates peak at 2.05 V (ff_hot) and 2.06 V (crossings ff_cold_high and split_lo_high). The
SkyWater SKY130 PDK documentation (Device Details, 1.8V NMOS FET) gives 0 to 1.95 V as the range in
which the 1.8 V device models are valid, so the gates run up to 0.11 V beyond it. No reliability
rating of the gate oxide was checked. This stays open in signoff/pending (lo_gate_overshoot).

## Performance

The figures come from `make signoff` at commit 8d1d0d3, which ran `signoff run` on
signoff/spruce_ring.toml and signoff/sr_quad.toml exactly as CI does. Every whole-circuit figure
simulates sr_quad from its layout (Magic's capacitance-only extraction, fingers joined) with the
other four blocks as schematics. signoff labels these figures "on the schematic", because four of
the five blocks are not drawn, and this sheet calls them "extracted quad". The model's figures
come from the command bench `model` in the same run, which fits spruce/model.py to block runs of
the same netlists at each corner. CI on a clean clone of commit 42f7b09 (`.ci/run`, 20 min 0 s on
8 cores, 67.3 CPU-minutes) gave the same spec/values.csv, except gsm_margin, which moved by at most
0.003 dB once the GMSK frequency pulse was made exact, and model_gain, 0.14567 against 0.14566 dB
once the buffer deck's time step was widened to 5 ps.

| Corner | Process | vdda = vddlo | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| sf_cold | sf | 1.62 V | -40 C | high (a crossing kept as a corner) |

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | Source |
|---|---|---|---|---|---|---|---|
| Input IP3 (two_tone), dBm | at least +10 | +15.59 | +14.90 | +14.31 | +15.65 | +15.03 | extracted quad |
| Input IP3, stretch, dBm | at least +15 at tt | +15.59 | | | | | extracted quad |
| Transducer gain (two_tone), dB | at least -5 | -2.95 | -3.07 | -3.88 | -3.05 | -2.96 | extracted quad |
| Conversion gain, 890 to 915 MHz (function), dB | at least -5 | -2.78 to -2.77 | -2.85 to -2.83 | -3.64 to -3.63 | -2.90 | -2.74 to -2.73 | extracted quad |
| LO-to-IF isolation, worst of 8 samples (lo_path), dB | at least 35 | 76.7 | 76.1 | 78.2 | 75.4 | | extracted quad |
| LO skew at the quad gates, worst of 8 samples (lo_path), ps | at most 15 | 0.88 | 6.39 | 1.78 | 3.32 | | extracted quad |
| Supply current (lo_path), mA | at most 30 at tt | 29.11 | | | | | extracted quad |
| Start-up ratio, ramps 10 ns to 10 us (startup) | 0.98 to 1.02 | 1.0000 to 1.0002 | 1.0000 to 1.0000 | 0.9999 to 1.0001 | 0.9999 to 1.0002 | 0.9999 to 1.0000 | extracted quad |
| Start-up leg current (startup), % | at most 1 | 1.3e-7 | 2.8e-10 | 2.0e-6 | 3.8e-6 | 2.6e-9 | extracted quad |
| Bias loop gain margin (bias_loop), dB | at least 2 | 4.65 | 4.99 | 4.55 | 4.31 | 5.02 | extracted quad |
| Model against transistor conversion gain (model), dB | at most 0.5 at tt | 0.15 | 0.16 | 0.16 | 0.13 | 0.16 | model and extracted quad |
| GSM intermodulation margin (model), dB | at least 7.7 | 20.2 | 17.7 | 16.5 | 19.9 | 18.2 | model |
| Quad alone, IIP3 (sr_quad.toml, quad), dBm | at least +20 | +24.00 | | +20.48 | +25.88 | | extracted quad (Magic's netlist) |

Every row is met. The skew and isolation rows run eight fixed-seed mismatch samples at the four
locked corners and do not run at sf_cold. The model row binds at tt only and is printed at every
corner. The gsm_margin row is the project's own, derived below. sr_quad passes DRC in both of the
kit's decks and LVS.

The same run printed these figures, which no row holds:

| Figure (bench) | Range over the corners and samples | Note |
|---|---|---|
| Duty of each LO phase at the gates (lo_path) | 47.7 to 52.0% | |
| 10 to 90% rise at lo_p and lo_n (lo_path) | 41.9 to 63.2 ps | above the 60 ps assumed in the plan at ss_cold and ss_hot (signoff/pending, lo_edge_time) |
| 10 to 90% fall (lo_path) | 31.5 to 44.5 ps | |
| Gate voltage at lo_p and lo_n (lo_path) | -0.10 to 2.05 V | see Operating conditions |
| Supply current (lo_path) | 27.6 to 29.95 mA at tt, 20.3 to 41.2 mA over the corners | the 30 mA row is judged on the nominal run |
| RF fixture loss into 200 ohm (two_tone) | 0.61 dB | the IIP3 row takes it off the source power |

## Planted faults

| Fault | Slip | Caught by, in the same run |
|---|---|---|
| if_inputs_joined | the buffer's second input typed as if_qp | function_tt |
| start_sense_on_vss | the start-up sense device's gate labelled vss, holding the leg on | startup_release at every corner |
| if_tail_digit_dropped | the IF tail mirror typed 96 for 896 | gsm_margin at every corner (model) and, as a second entry, iip3 |
| quad_half_wrong_if | one half of a switch wired to the other IF net in layout/sr_quad.tcl | lvs of signoff/sr_quad.toml |
| start_leg_open | the start-up injection device's drain left open | not caught: the core starts without its leg at every corner and ramp (a listed miss in signoff/pending) |

In the CI run of commit 42f7b09 the tail fault gave GSM margins of -13.0 to -6.7 dB and IIP3 of
+0.0 to +3.0 dBm over the five corners. Run by hand at tt on a copy with the patch applied
(`signoff sim signoff/spruce_ring.toml model --corner tt,ss_hot`), the model's IIP3 followed the
faulted circuit: +1.32 dBm against the transistors' +1.37 dBm (two-tone deck of the model bench of
that time).

## Behavioural model

spruce/model.py is the chain as envelopes at the carrier: the fixture's transfer into the IP's
measured input impedance, the quad as a commutating network whose LO switching function carries
the measured duty of each phase and the delay of one phase against the other, the quad's own cubic,
the IF low-pass at the IF and at the sum tones, and the buffer's polynomial y = a1 x + a3 x^3 +
a5 x^5 acting on the gate voltage, including the cross terms with the sum tones that the low-pass
lets through (13 dB below the IF at tt). The command bench fits every block with its neighbours
attached: the quad in the whole circuit read at if_qp and if_qn, the buffer alone from those nodes
to its 200 ohm load at two levels, the fixture loaded by the measured input impedance, and the LO
timing from the same whole-circuit run.

| Figure (model bench) | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|
| Model conversion gain at 902.5 MHz, dB | -2.63 | -2.68 | -3.48 | -2.76 | -2.58 |
| Transistor conversion gain, -20 dBm, dB | -2.77 | -2.84 | -3.63 | -2.90 | -2.73 |
| Model IIP3 at -10 dBm a tone, dBm | +16.05 | +14.84 | +14.26 | +15.81 | +15.10 |
| Transistor IIP3, two_tone bench (30 to 80 ns), dBm | +15.59 | +14.90 | +14.31 | +15.65 | +15.03 |
| Transistor IIP3, the same circuit read over 80 to 130 ns, dBm | +16.51 | +15.38 | +15.03 | +16.33 | +15.65 |
| Quad's own IIP3 at the terminals (model fit), dBm | +22.7 | +19.1 | +19.1 | +24.5 | +20.5 |
| Fixture loss into the IP's input impedance, dB | 0.72 | 0.74 | 0.75 | 0.72 | 0.72 |
| Switch on-resistance, ohm | 9.7 | 9.6 | 14.2 | 9.6 | 8.4 |

The settled row comes from a two-tone deck that the model bench of commit 8d1d0d3 ran to 130 ns;
later commits left it out of the bench, because the model's planted fault reruns the bench at every
corner on one core. The model's IIP3 lies within 0.5 dB of the two-tone bench at every corner and
within 0.8 dB of the settled figure. The bench's 30 ns of settling, which the specification fixes, leaves a slow
transient of the buffer's gate bias in the IM3 bins, so the locked figure reads 0.5 to 0.9 dB below
the settled circuit. The buffer's fit is read after 80 ns for the same reason (doc/failures.md).
The model is flat over the band: it uses the fixture's response at each GSM channel but the quad
and buffer as measured at 902.5 MHz, and it counts the sum tones and not the products about the
third LO harmonic in the buffer's cubic.

## GSM intermodulation test

The model runs the test of the specification: the wanted channel at the low (890.2 MHz), middle
(902.4 MHz) and high (914.8 MHz) channels, a CW interferer 800 kHz above it and a GMSK interferer
(BT 0.3, 270.833 kbit/s, seeded bits) 1600 kHz above it, both at -43 dBm at the antenna behind a
15 dB LNA. The product is the power that the nonlinear terms put into the 200 kHz wanted channel,
referred to the antenna through the model's conversion gain and the LNA. The wanted signal is left
out, so that the product stands alone.

| Corner | Worst product at the antenna | Margin to -113 dBm |
|---|---|---|
| tt | -133.2 dBm | 20.2 dB |
| ss_cold | -130.7 dBm | 17.7 dB |
| ss_hot | -129.5 dBm | 16.5 dB |
| ff_hot | -132.9 dBm | 19.9 dB |
| sf_cold | -131.2 dBm | 18.2 dB |

The three channels lie within 0.1 dB of each other at every corner, the low one being the worst.
The row's limit is the margin that a stage with an IIP3 of exactly +10 dBm at the IP's terminals
gives in the same test. For two CW interferers of power P at the terminals the product is
3 P - 2 IIP3, so the margin is 6 + 2 L dB, with L the fixture's loss. The GMSK interferer keeps 4%
of the product outside the channel, which adds 0.18 dB. With the largest loss of the run, 0.754 dB
at ss_hot, spruce.model.gsm_margin_limit gives 7.69 dB, and the row asks 7.7 dB. Each dB of IIP3
moves the margin by 2 dB.

## Noise figure estimate

ngspice has no periodic noise analysis, so the noise figure is an estimate. It combines .noise runs
of the buffer with its bias, the balun and the fixture with the switches' on-resistance and the
model's conversion gains. It is the single-sideband figure from the 50 ohm source with the fixture
included, and it counts the source noise folded in from the image band (562.5 MHz) and from the
bands about the third LO harmonic (2027.5 and 2367.5 MHz), each weighted by the fixture's response
there.

| Corner | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|
| Noise figure estimate (model bench), dB | 17.8 | 16.8 | 18.8 | 18.6 | 16.7 |

The buffer gives 94 to 96% of the output noise at every corner (spruce.model noise terms on the
run's model_parameters.json). Its 150 ohm terminations and the PMOS bleed sources feed noise
straight into the IF, and the buffer's gain of about 1.5 does little to lift the signal above it.
The fixture passes the image band at least as well as the RF (0.96 against 1.05 at tt), so the
folded image adds about as much as the wanted band. Behind a 15 dB LNA the estimate adds 1.9 to the
receiver's noise factor, so an LNA of 1 dB noise figure would give a cascade of about 5.0 dB. No row
holds the noise figure.

## Receiver figures outside CI

These run from make targets and gate nothing. They were run before the model bench was added, on
the same circuit and extracted quad as the run above, with the return_loss, function and two_tone
decks of this commit.

| Corner | RF return loss at the fixture's 50 ohm input | LO return loss at lo_in, 0 dBm | Input impedance at rf_p/rf_n | Input P1dB at 902.5 MHz (source power) |
|---|---|---|---|---|
| tt | 16.4 dB | 19.7 dB | 190.5 - j69.0 ohm | +5.1 dBm |
| ss_cold | 14.5 dB | 20.0 dB | 206.3 - j83.9 ohm | +4.7 dBm |
| ss_hot | 13.9 dB | 17.3 dB | 214.3 - j89.0 ohm | +4.3 dBm |
| ff_hot | 18.2 dB | 18.0 dB | 176.4 - j56.9 ohm | +4.9 dBm |
| sf_cold | 15.2 dB | 20.2 dB | 206.3 - j76.9 ohm | +4.6 dBm |

Return loss comes from `make return_loss` (902.5 MHz at -20 dBm, LO 732.5 MHz at 0 dBm), and P1dB
from `make p1db`, one tone at -20 to +10 dBm, interpolated between the 4 and 6 dBm runs. `make
linearity` runs the two-tone bench at -20, -15 and -10 dBm at tt and ss_cold for the plot below.

## Plots

doc/plots.py generates these from signoff's spec/values.csv and the run folders (`make plots`).

- doc/gain_band.png: conversion gain at 890, 902.5 and 915 MHz at every corner (function rows).
- doc/linearity.png: fundamental and IM3 at the IF load against the source power a tone; points
  from `make linearity`, lines from the model of each corner's run.
- doc/lo_gates.png: lo_p and lo_n over three LO cycles at tt and ss_cold (`make lo_gates`, no
  mismatch).
- doc/p1db.png: gain against source power at every corner (`make p1db`).
- doc/sr_quad.png: the drawn quad (`make picture`).

![Conversion gain across the band](gain_band.png)
![Fundamental and IM3](linearity.png)
![LO at the quad gates](lo_gates.png)
![Compression](p1db.png)

## Crossings and design review

The crossings of the specification's ranges (eleven of them, both supply splits included) run
outside CI by `make crossings`. No crossing misses a row or comes within 0.5 dB, 1 ps or 0.005 of
one, and doc/crossings.md holds every figure with its command. The thirty-sample skew run at
ss_cold gave a worst sample of 6.62 ps. doc/design_review.rst keeps the faults found in the plan
with the test or run that covers each.

## Not covered

- sr_bias, sr_lo_balun, sr_lo_driver and sr_if_buffer are not drawn, so their wiring is the
  schematics' estimated loads.
- The noise figure is an estimate from .noise, not a periodic noise analysis. It leaves out the
  bands about the fifth and higher LO harmonics and the switches' flicker noise.
- The GSM test covers intermodulation alone. Blocking, reciprocal mixing with LO phase noise and
  the wanted signal's own degradation are not modelled.
- Return loss and P1dB ran without mismatch and at one RF frequency, and the LO return loss at
  0 dBm only.
- The two-tone bench's 30 ns of settling reads the IIP3 conservatively, by up to 0.9 dB at -10 dBm
  (model bench) and by about 5 dB at -20 dBm a tone (a scratch run, doc/failures.md).
- Open in signoff/pending, with their figures: rise times at the quad gates above 60 ps at the slow
  corners, gate voltage above 1.95 V at vddlo 1.98 V, the IF tail's 0.14 V of headroom at ss_cold,
  the vcm_if replica source at fs_hot, the switches' on-resistance above the plan's budget, and the
  start-up fault that no row catches.
- No ESD, power-down or DCS1800 mode.
