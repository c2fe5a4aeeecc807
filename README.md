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

Every figure below comes from one `signoff run signoff/spruce_ring.toml` of the schematics (no
layout is extracted yet) at the four corners of the locked limits: tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C, high passives), ss_hot (1.62 V, 85 C, high passives) and ff_hot (1.98 V, 85 C, low
passives). Isolation and skew hold in every one of eight fixed-seed mismatch samples at each
corner.

| Row | Limit | Worst, where | Range | Status |
|---|---|---|---|---|
| Input IP3 (two_tone) | at least +10 dBm | +11.19 dBm, ss_cold | +11.19 to +16.39 dBm | met |
| Input IP3, stretch, tt | at least +15 dBm | +15.23 dBm | | met |
| Transducer gain (two_tone) | at least -5 dB | -3.90 dB, ss_cold | -3.90 to -3.02 dB | met |
| Conversion gain, 890 to 915 MHz (function) | at least -5 dB | -3.65 dB, ss_hot, 915 MHz | -3.65 to -2.83 dB | met |
| LO-to-IF isolation (lo_path) | at least 35 dB | 77.0 dB, ff_hot sample 7 | 77.0 to 89.5 dB | met |
| LO skew at the quad gates (lo_path) | at most 15 ps | 7.03 ps, ff_hot sample 2 | 0.68 to 7.03 ps | met |
| Supply current, tt (lo_path) | at most 30 mA | 24.6 mA | | met |
| Bias start-up ratio, ramps 10 ns to 10 us (startup) | 0.98 to 1.02 | 0.9969, ss_cold, 10 ns | 0.9969 to 1.0001 | met |
| Start-up leg current (startup) | at most 1% | 3.8e-6 %, ff_hot | | met |
| Bias loop gain margin (bias_loop) | at least 2 dB | 4.33 dB, ff_hot | 4.33 to 5.00 dB | met |
| Model against transistor gain | within 0.5 dB | | | model not built |

The same run also printed these figures, which have no limit:
- the RF fixture loses 0.61 dB, which the IIP3 figure takes off the source power
- both LO phases stay within 47 to 54% duty
- 10 to 90% edges at the quad gates fall in 29 to 43 ps at every corner and rise in 42 to 51 ps
  at tt and ff_hot, but take up to 70 ps to rise at ss_cold and ss_hot
- the IF pair keeps at least 0.39 V of Vds - Vdsat over the two-tone window (ff_hot)

Both planted faults were caught in that run.

`make buffer` runs the IF buffer alone with its bias, fed two tones at 160 and 180 MHz of
-12.5 dBm each from 100 ohm a side, the quad's source impedance. No row uses this bench, so
signoff run leaves it out. Its run on the schematics gave:

| Corner | Gain from the source (dB) | IIP3 at the buffer input (dBm) | Least Vds - Vdsat of the pair (V) |
|---|---|---|---|
| tt | +2.12 | +11.77 | 0.50 |
| ss_cold | +1.14 | +7.29 | 0.70 |
| ss_hot | +1.32 | +10.65 | 0.37 |
| ff_hot | +2.19 | +12.88 | 0.34 |

Referred to the RF terminals through the 4.4 to 4.5 dB that the quad, termination and low-pass
lose in front of it (the chain's gain less the fixture loss, against the buffer's own gain), the
buffer alone would give +11.7 dBm at ss_cold and +16.3 dBm at tt. The whole circuit reads 0.5
and 1.1 dB lower there, so the buffer sets the IIP3 and the sum tones near 1.63 GHz cost little
after the low-pass.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 1.62 to 1.98 V for bias, balun and IF buffer |
| vddlo | supply | 1.62 to 1.98 V for the LO driver and the quad's last stage |
| vss | ground | common ground |
| lo_in | input | LO, 0 dBm from 50 ohm, 720 to 745 MHz, AC-coupled inside |
| rf_p, rf_n | input | RF from the external 1:2 balun, 200 ohm differential, DC 0 V |
| if_p, if_n | output | 170 MHz IF into a 200 ohm differential SAW load |

## Building and checking

```
make          # netlists the schematics, runs signoff on every configuration, prints the table
make test     # pytest for the measurement code, then the same
```

`make netlists` writes build/netlist/CELL.spice from each xschem schematic. The benches in
benches/ are plain ngspice decks, and spruce/ holds the Python that reads their waveforms (tone
fitting, IIP3, skew, loop gain). .ci/run installs the Python packages and calls `make test`.

The project needs these tools, which come with the machine image:

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| xschem 3.4 | schematics and their netlists |
| signoff | the project's sign-off. Only its last line, SIGNOFF PASS, is signed off. |
| sky130A under PDK_ROOT | device models and xschem symbols |
| Python 3 with numpy, scipy and pytest | measurements and their tests (requirements.txt) |

signoff reads signoff/spruce_ring.toml, which includes signoff/spruce_ring.limits.toml, a copy of
the locked limits. What is not met or not built yet is listed in signoff/pending, which .ci/run
prints.

## Folders

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol for each leaf cell |
| spice/ | spruce_ring.spice, the top level |
| benches/ | ngspice decks and the shared fixtures |
| spruce/ | Python measurements used as the benches' posts |
| signoff/ | configuration, locked limits copy, open items |
| doc/ | design review, design failures |
| tests/ | pytest, cases/ (inputs written here), faults/ (planted bugs) |
