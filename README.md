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

RESULTS_TABLE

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
