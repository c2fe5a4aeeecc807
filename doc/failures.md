# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
schematic unless an entry says otherwise.

## Beta multiplier out of headroom with regular PMOS mirrors

The first bias core used pfet_01v8 mirrors at L = 1 um. The kit's model gives |Vth| of about
1.0 V at that length (0.59 V at L = 0.15 um), so the PMOS diode needed Vsg of 1.3 V at 100 uA
and left no room at 1.62 V. The core current also moved by 40% between 1.6 and 2.0 V with L =
0.15 um core NMOS. Fix: pfet_01v8_lvt mirrors at L = 0.5 um and core NMOS of 5 um fingers at
L = 0.5 um. The core current then spreads 0.69x (ss_cold) to 1.29x (ff_hot) of tt in a .op of
the core alone.

## Start-up sense node too low at ss_cold

A long-L pfet_01v8 pull-up on the sense node would sit near vdda - 1.2 V at ss_cold, below the
injection device's threshold, which is the fault R1 of the design review in another form. Fix:
the pull-up is a pfet_01v8_lvt diode of L = 8 um.

The startup deck was run once on the whole circuit with the injection device's drain left open
(the planted fault start_leg_open), by `signoff sim signoff/spruce_ring.toml startup` on a copy
with the patch applied. The core stayed at zero at ss_cold for all four ramps (ratio 4.7e-5 to
7.9e-5), and started by leakage at tt, ss_hot and ff_hot (ratio 0.997 to 1.000). leg_pct has no
meaning there, as both currents are near zero (1.2 to 111%).

## Loop gain depended on the break point

The first Tian post took the current ratio with the wrong sign. It read a DC loop gain of 0.55
with the probe at the PMOS diode and 0.37 with the probe at the NMOS diode. Fix: the current
ratio is the share entering the y side over the share entering the x side. Both break points
then give -0.58 (positive feedback), and tests/test_bias_loop.py checks the formula against a
two-port with a known return ratio.

## Measures not visible to the control block

.meas results of the netlist were printed but were not vectors in the .control block after
`run`, and a `.meas param` was evaluated twice and failed the second time. Fix: the startup
bench reads its figures from the last points of the run, and the LO-path post takes the supply
current from the waveform over whole LO cycles.

## Start-up bench ran a supply step with the LO on

The first startup deck set its ramp, its zero starting supply and an idle LO ahead of including
the shared harness, whose own defaults came later and won. The supplies then stood at full
voltage from t = 0 while every node started at zero, and the LO ran at 0 dBm for the whole
12 us, so one run at a 10 us ramp took 12 minutes. Fix: the bench sets these after the include.
A run of tt at a 10 us ramp then read 0.974 V on vdda at 5.4 us, and all sixteen runs took about
five minutes on three cores.

## Half-bin neighbours corrupted the 200 MHz product

With LO harmonics up to the fifth in the fit, 4 f_lo - 3 f2 (190 MHz) and 4 f_lo - 2 f1 - f2
(210 MHz) sit half a bin from the 200 MHz product over the 50 ns window. The fit shared the
unmodelled high-frequency content between them and read IM3 at 200 MHz 25 dB too high, so the
two-tone bench at tt reported +6.0 dBm. Fix: the fit stops at the third LO harmonic, where the
condition number is 31. The same record then gives +15.7 dBm, and rectangular, Hann and
Blackman-Harris weightings agree on both products within 1 dB.

## Skew post refused crossings cut by the window

The LO-path post paired every crossing of one phase with the nearest crossing of the other and
failed when any pair lay more than a quarter period apart. A lo_p edge just inside the window
whose lo_n partner fell just before it then had only a partner one period away, and some
mismatch samples stopped with "the two phases are not complementary". Fix: only crossings with
room for a partner on both sides are paired, and tests/test_lo_path.py starts a window between
two partners.

## Balun phase error with the CS coupling taken from lo_in

Coupling the common-source gate from lo_in put the phase lead of the input capacitor on one side
only, and lo_bp and lo_bn were 191.6 degrees apart at 745 MHz. Fix: the CS coupling capacitor is
taken from the common-gate input node, which gives 179.6 degrees in the balun's own bench.

## Balun CG gate bias above the supply

With nfet_01v8 devices the vcg replica reached 1.64 V at ss_hot with high resistors, above the
1.62 V supply. Fix: nfet_01v8_lvt for both balun devices and their replicas (vcg 1.51 V there).
The PMOS source feeding the vcg replica then has about 0.11 V and leaves saturation at ss_hot,
which is still open.

## IF low-pass behind the coupling capacitor

The 5 pF coupling capacitor ahead of the 1.5 pF shunt formed a capacitive divider and the chain
lost 3.3 to 3.9 dB at 170 MHz in the buffer's own bench. Fix: the series-R shunt-C low-pass
sits ahead of the coupling capacitor.

## IF buffer gain below its budget

The first buffer's A_v was 1.22 at tt against 1.55 booked, because the L = 0.15 um pair had an
output resistance of about 250 ohm and its gmb added 11% of degeneration. At ff_hot the bleed
reference diode also fell into triode across its 6 kohm resistor, so the bleed took 67% of the
pair current and sat 47 mV from triode. The whole circuit missed the gain row at ss_cold
(-5.21 dB) and ff_hot (-5.96 dB) in `signoff sim ... two_tone`. Fix, the first of three recorded
attempts: pair L 0.2 um with 54 fingers, R_L 141 ohm with 63% bleed at tt, bleed L 0.35 um,
reference resistor 4.2 kohm, and the vcm_if replica at the pair's length. The same bench then
gave -3.02 dB (tt), -3.94 dB (ss_cold), -3.89 dB (ss_hot) and -3.08 dB (ff_hot), with IIP3 of
+15.27, +11.35, +14.26 and +16.39 dBm. The other two attempts (R_S of 17 ohm, gate bias of
3 kohm) cost IIP3 for the same gain.

## Skew at ss_cold in the whole chain

In the driver's own bench the worst of eight samples at ss_cold was 7.7 ps, but the whole
circuit gave 3.6 to 23.0 ps there, two samples over the limit. With the real balun and the
constant-gm bias at ss_cold the limiter swing fell to 0.66 V peak to peak (1.08 V at tt). The
first inverters then sliced a small, slow sine, and their pull-up answered about 27 ps later than
their pull-down. The limiter's common mode at twice the LO frequency added 10 to 15 ps at the
slicer inputs. Fix, after thirteen recorded trials: limiter loads of 1.5 kohm, which hold the
swing without more tail current (more current put the tail in triode at ff_hot), first inverters
of N 9 um and P 22.5 um, their trip replica and cross-coupled pair scaled with them, and 200 fF
coupling capacitors. `signoff sim ... lo_path` then gave 0.68 to 5.27 ps at ss_cold and at most
7.03 ps over all 32 samples.

## Supply resonance of the LO driver

The 1 nH bond inductance of vddlo against 45 pF of decoupling rang at 750 MHz, on top of the
LO. Fix: about 31 pF of the decoupling sits behind 5 ohm of poly, which damps the resonance.

## Skew from a narrow limiter pair

A narrow differential limiter pair put its tail in triode at ss and gave 27 ps of skew, and
first inverters of N 3 um gave 16.7 ps in the worst of eight samples at ss_cold. Fix: a limiter
pair of 30 um and first inverters of N 6 um, which gave 7.7 ps in the driver's own bench.

## Slow rising edges at the quad gates

The last LO stage (P 160 um, N 72 um a phase) gave 10 to 90% rising edges of up to 75.0 ps at
ss_cold_low against 38 to 42 ps falling. Setting the vddlo bond wire to 1 pH did not help
(65.3 ps at ss_cold), so the package was not the cause. The input edge couples through the last
stage's gate-drain capacitance and pushes the gate 0.1 V beyond either rail, and those overshoots
widen the 10 to 90% span. Widening the last stage alone, or only the driver's stage-3 N, moved
the nominal skew by 10 to 20 ps. Fix, after fourteen recorded attempts: last stage P 200 um and
N 90 um a phase (halves of 100 um in 5 um fingers and 45 um in 4.5 um fingers), driver stage 3
P 82 um and N 37 um with its cross-coupled pair at a quarter, and about 80 pF of undamped
decoupling on vddlo. On the schematic, `signoff sim ... lo_path --samples 0` then gave rising
edges of at most 56.6 ps at every locked corner and crossing. With eight samples the rise reached
58.7 ps at ss_cold_low, and the worst skew was 4.21 ps at the locked corners and 5.27 ps at the
crossings. With the decoupling back at 20 pF the rise was 97.5 ps at ss_cold_low.

## False edge times from a wobbling plateau

The LO-path post paired each start-level crossing with the next end-level crossing. A gate
plateau that dipped under the 90% level then gave falling edges of 320 to 360 ps. Fix: each edge
runs from the last start-level crossing to the first end-level crossing, and
tests/test_lo_path.py checks a dipping plateau.

## LO gate voltage above the model range

lo_path prints the extremes of lo_p and lo_n. On the schematic they reach 2.055 V at ff_hot and
2.070 V at ff_cold_high and split_lo_high (vddlo 1.98 V), and -0.123 V at ff_cold_high in a
mismatch sample, with the RF idle. The overshoot is mostly the input edge coupling through the
last stage's gate-drain capacitance, since the peak stayed near 1.74 V on a 1.62 V supply with the
bond wire at 1 pH. The SkyWater SKY130 PDK documentation (Device Details, 1.8V NMOS FET, Spice
Model Information) gives VGS 0 to 1.95 V as the range where the models are valid. This is still
open and listed in signoff/pending.

## Quad conversion gain below its budget

The quad-alone bench (signoff/sr_quad.toml) measured -5.14 dB at tt, -4.88 dB at ss_hot and
-5.54 dB at ff_hot on the schematic, as IF power in the 300 ohm termination at 170 MHz over the
source's available power. The plan's -2.5 dB is the ideal quad's voltage ratio
(2/pi x 300/512 x 2). As a power ratio the ideal quad gives -4.3 dB, so the budget line was not
comparable with the bench. The quad's row is therefore its IIP3 against +20 dBm.

## Quad layout: wide metal 2 spacing

The first drawing of sr_quad put the PMOS output bar and the vddlo bar of the last stage (metal 2,
3.9 um tall) 0.2 um apart. KLayout (m2.3ab, 4) and Magic (met2.3b, 8) flagged the wide-metal
spacing of 0.28 um in `signoff run signoff/sr_quad.toml --only drc,lvs,pex`. The gap is now
0.3 um and both decks report zero errors.

## Quad layout: LO wiring five times the schematic estimate

The extracted lo_p and lo_n carried 163 fF of wiring against the 30 fF that the schematic assumed,
and the extracted lo_p rise at tt was 60.5 ps against 47.7 ps for the schematic
(`signoff sim signoff/spruce_ring.toml lo_path --corner tt --samples 0`, first last-stage sizes).
Landings every second gap, each stopping at its own strap, and a wider gap between the gate straps
brought it to 145 fF. With the settled last-stage sizes the wiring is 159 fF a phase and the
extracted rise at tt 58.0 ps.

## Extracted quad ran five times slower

Magic writes each finger as its own device, so the extracted quad held 252 BSIM4 instances against
16 in the schematic. lo_path at tt took 95 s on it against 18 s on the schematic, and two_tone
217 s against 43 s, which would have put CI well past its 30 minutes. Fix: spruce/merge_fingers.py
joins the parallel fingers of each device into one multi-finger device with its junction areas
summed, keeps Magic's wiring capacitors, and the whole circuit reads that netlist. lo_path at tt
then took 24 s, and its figures moved by less than 1 ps (skew 2.26 against 2.41 ps, rise 58.9
against 58.0 ps, isolation 74.0 against 73.9 dB).

## Planted switch fault no longer applied

tests/faults/quad_switch_w8.patch edited the switches' `W=80 nf=16` in the quad's schematic. The
switches became 32 fingers of 2.5 um ahead of the layout, so the patch no longer applied, and
with the quad simulated from its layout a schematic slip there is a matter for lvs, not for a
whole-circuit row.

## IF pair current halved at the cold corners

The constant-gm bias ran the IF pair at 8.4 mA a side and Vov 0.19 V at tt, but at 4.2 mA and
0.10 V at ss_cold and 3.9 mA and 0.09 V at sf_cold. `signoff sim ... two_tone` gave +11.18 dBm at
ss_cold and, on the crossings configuration, +10.54 dBm at sf_cold (schematic). A scratch deck with
an ideal tail current showed that the intercept follows the pair current more than its Vov: 6 mA a
side gave +13.9 dBm at ss_cold and +14.1 dBm at sf_cold. Fix: the tail, the bleed reference and the
vcg, vcs and vcm_if replicas take their current from an nfet_01v8_lvt at L = 4 um with its gate on
nbias. That current goes with the square of the threshold difference between the regular and the
lvt device, so it holds over temperature and spreads about 0.75x (ss) to 1.35x (ff) of tt, against
0.53x to 1.66x for nbias. The same bench then gave +13.79 to +15.88 dBm over the four locked corners
and the eleven crossings (schematic), with the pair at 7.1 to 13.5 mA a side.

## Replica of the IF pair at another current density

With the new bias the tail still kept only 0.07 to 0.09 V above Vdsat at the operating point. The
vcm_if replica ran its pair finger at 168 uA against 197 uA in the pair, because its PMOS source had
only 0.33 V across it, and it held five R_S units where the pair's 54 fingers need 6.75. Fix: seven
R_S units, the source at 2.33 times the reference, a 1.55 kohm tail resistor, and tail units of
L = 0.5 um. Over the two-tone window the tail then keeps 0.198 V at tt and 0.142 V at ss_cold.

## Tail headroom at ss_cold against the intercept at tt

A 1.88 kohm tail resistor lifted the tail's least headroom at ss_cold from 0.148 to 0.174 V, but
IIP3 at tt fell from +15.59 to +15.32 dBm, because the pair's least headroom fell from 0.33 to
0.29 V. 0.2 V at ss_cold would cost about 0.6 dB at tt, so the tail keeps 0.142 V there.

## PMOS sources of the bias replicas short of headroom

The source feeding the vcg replica (XM7) had 0.05 V above Vdsat at ss_hot and left saturation at
ss_hot_low and fs_hot. Fix: the replica sources run from the lvt converter's own diode at half the
former density (W = 120 um for the 100 uA sources, 280 um for the vcm_if source). XM7 then keeps
0.12 to 0.61 V above Vdsat at every locked corner and crossing (.op, schematic). The vcm_if source
still sits 0.007 V below Vdsat at fs_hot, where vcm_if is 1.46 V on a 1.62 V supply.

## +16 dBm at tt not reached

Three kinds of attempt, on `signoff sim ... two_tone` at tt (schematic), all short of the aim:
20% more tail current gave +15.80 dBm but 29.6 mA of supply; R_S of 18.5 ohm with R_L of 157 ohm
gave +15.84 dBm at 0.38 dB less gain; R_L of 134 or 181 ohm gave +15.67 and +15.61 dBm. The
design keeps +15.56 dBm at tt with 28.08 mA (lo_path, tt, before the LO last stage grew).

## Balun current still spreads over process

With the replicas on the lvt converter the balun runs at 1.00 to 2.03 mA (common gate) and 1.09 to
2.24 mA (common source) over the locked corners and crossings, against 0.69 to 2.24 and 0.74 to
2.44 mA before (`signoff sim ... lo_path --samples 0`, schematic). The spread left is process:
about 0.75x at ss and 1.35x at ff. The limiter's input common mode moved with it, and the worst of
eight skew samples at ss_cold rose from 5.35 to 7.79 ps.

## Quad layout: LO rise still above 60 ps at the slow corners

The extracted lo_p and lo_n carried 159 fF of wiring, and the extracted rises at the gates were
66.8 ps at ss_cold and 65.7 ps at ss_hot against the 60 ps that the plan assumes
(`signoff sim signoff/spruce_ring.toml lo_path --corner ss_cold,ss_hot,tt --samples 0 -j 2`).
The last stage's drain and source bars became 1 um strips along the device edges, the gate straps
0.4 um wide and 1 um apart, the li gate bar 0.31 um tall, and the landings, signal columns and
drive wires narrower. The wiring fell to 127 fF (lo_p) and 128 fF (lo_n), and the rises to 63.8 ps
at ss_cold, 62.8 ps at ss_hot and 48.0 ps at tt (extracted, same command). Each last-stage half
now sits on a boundary between switch halves of opposite IF nets, where before every drive wire
ran beside if_qn columns. if_qp and if_qn are now 76.6 and 77.1 fF against 78.0 and 88.7 fF, and
the isolation rose from 76.4 to 83.4 dB at ss_cold.

The rise falls about 0.1 ps per fF, so 60 ps would need about 89 fF. About 66 fF a phase lies
between the interleaved drain and source columns of the last stage itself (37 fF to vddlo from the
PMOS), and about 30 fF in the switches' gate contact rows. Both are set by the device widths and
the generator's column pitch, not by the wiring. Drawing the inverters' drain and source metal over
only part of each column halved that share in the extraction, but it moves current into li that
the capacitance-only extraction does not see, so it was not kept. The remaining 3 to 4 ps needs a
change in the schematic (the last stage's strength or the switches' gate load), and the edge
stays open in signoff/pending.

## Core starts without its start-up leg

Once the replica sources moved from pg to the lvt converter's own diode, the planted fault
start_leg_open (the injection device's drain left open) no longer failed spec:startup. The whole
CI run caught no item, and `signoff sim ... startup --corner ss_cold --at ramp=10n,10u` on a copy
with the patch gave ratio 1.0000 at ss_cold, where the same fault on the design before that change
gave 8.3e-5 and 4.7e-5. The gates of M7, M8 and M9 had tied pg to vdda through about 100 um of
PMOS gate, which held the core's PMOS off while the supply ramped. Without them pg lags the ramp
and the core starts by itself at every corner and ramp. Nothing in the design was put back to
catch the fault, which stays in signoff/pending as a listed miss. A second slip in the same
circuit, the sense device's gate labelled vss (tests/faults/start_sense_on_vss.patch), holds the
leg on: leg_pct reads 41 to 63% and the ratio 0.77 to 0.99 over tt, ss_cold, ss_hot, ff_hot and
sf_cold at 10 ns and 10 us, so spec:startup_release fails at every corner. A leg moved from pg to
ng (the neighbouring label) was tried first and failed nothing, because the core overpowers the
1 um injection device and then turns it off.

With power-down built, the bias wakes from a held zero state (pg at vdda, ng at vss) rather than from
a supply ramp. `make wake_leg_open` at commit da41257 ran the wake-up on a copy with the leg open,
and the core stayed off at tt, ss_cold, ss_hot and sf_cold (0.05 to 0.97 mA of supply 0.5 us after en
rose) and woke by leakage at ff_hot. The fault entry now names spec:wake_up instead of spec:startup,
and its line left signoff/pending.

## Model fitted to a quad driven past its cubic range

The model bench first drove the quad with two tones of 0 dBm each from 200 ohm. The quad's IM3
then falls by 32 dB between 0 and -6 dBm, so a cubic fitted at 0 dBm put the chain's IIP3 2.9 dB
below the transistors' and its gain 0.41 dB off (model bench at tt, extracted quad). The tones are
now -6 dBm each. The quad's tone fit also takes in the RF tones about every LO harmonic up to the
15th, because the even ones appear as soon as the duty cycles part from 50%, and leaving them out
leaked about 10% into the IM3 products. The bench fails when the IM3 products stand less than
20 dB above the fit's floor. A second fit at -12 dBm moved the chain's model IIP3 by under 0.01 dB
at tt and ss_cold, so one level is kept.

## Buffer fit read while the gate bias settled

With the buffer's two-tone runs read over 30 to 80 ns, as the two-tone bench reads its record, the
model's IIP3 came out 1.0 dB below the transistors' at ss_cold and 0.5 dB below at tt
(`signoff sim signoff/spruce_ring.toml model --corner tt,ss_cold`). Fitting the same runs over 80 to
130 ns moved the buffer's a3 from -0.47 to -0.32 at tt and raised the model's IIP3 to +16.05 dBm
at tt and +14.84 dBm at ss_cold, and 130 to 180 ns moved it by less than 0.05 dB more. The
settling of the gate bias network leaves a slow transient that the least-squares fit spreads into
the IM3 bins. The buffer deck now runs to 130 ns and the bench reads it from 80 ns. The quad's own
run moved by under 0.05 dB with the later window, so it keeps 30 to 80 ns.

The two-tone bench itself keeps the 30 ns of settling and the 50 ns window that the specification
gives it, so its IIP3 is conservative. The model bench of commit 8d1d0d3 ran the same circuit to 130 ns
and printed both windows (`make signoff`): +15.59 and +16.51 dBm at tt, +14.90 and +15.38 dBm at
ss_cold, +14.31 and +15.03 dBm at ss_hot. The second window was dropped again afterwards, because
the model's planted fault reruns the bench at every corner on one core and CI ran 28.6 minutes. At -20 dBm a tone the
bench's window gives +10.75 dBm at tt (`make linearity`). A scratch copy of the two-tone deck run to
230 ns and read over 130 to 230 ns gave +15.68 dBm there and +16.61 dBm at -10 dBm, the same for
every set of fitted tones tried, because at -20 dBm the product lies near the transient's leakage.
That scratch deck is not kept in the project.

## Noise plot lost after several ac analyses

With two ac analyses ahead of a noise analysis in one control block, `setplot noise1` failed with
"no such plot named noise1". Each model deck now runs its noise analysis first.

## Tone fits slowed by threaded BLAS

On the shared machine numpy's OpenBLAS threads made the model bench's tone fits about seven times
slower. spruce.model_bench sets OPENBLAS_NUM_THREADS=1 before numpy loads.

## IF buffer noise: shunt capacitor at the quad's IF port

The first attempt at a lower noise figure dropped the low-pass series resistors and put a MIM
capacitor from each IF node to vss, so that the quad's own source resistance made the filter's R,
with the gate bias resistors at 10 kohm and the rest of the buffer unchanged (20 mA). With 3.2 pF a
side the model bench gave 13.77 dB at tt and with 5.5 pF 14.09 dB (`signoff sim
signoff/spruce_ring.toml model --corner tt`, extracted quad). The capacitor shorts the IF port at the
sum frequency, which the commutation shows to the RF port, and `signoff sim ... return_loss --corner
tt` gave 8.6 dB of RF return loss (Z_in 73 - j60 ohm) with 3.2 pF, against 16.4 dB before. The sum
tones at the gates were only 7.2 and 10.7 dB below their level at the IF port, against the 12 dB
that the pair's cubic needs, and the model's gain error rose to 0.45 and 0.61 dB. The series
resistor was kept and made smaller instead (90 ohm and 3.4 pF, below).

## IF buffer scaled to 15 mA at the same Vov

The second attempt cut the tail from 896 to 664 units with the pair at 40 fingers, R_S of 22 ohm
and R_L of 194 ohm, the scaling that holds Vov and gm R_S, on top of a 60 ohm, 4 pF low-pass. The
buffer drew 14.98 mA, but `signoff sim ... two_tone --corner tt` gave -3.65 dB of gain against
-2.51 dB at 20 mA, and the model bench 15.77 dB of noise figure. The 200 ohm SAW load puts 100 ohm
across each output, so raising R_L with the current cannot hold the gain, and the bleed sources then
made 34% of the buffer's noise. Fix: the bleed sources are degenerated with poly resistors and carry
70% of the current, and the pair is wider and more heavily degenerated (below).

## IF termination above 250 ohm against the model's gain

Raising the termination puts more IF voltage on the gates and lowers the noise figure nearly dB for
dB, but the model bench's gain error follows the IF port's voltage and the low-pass's loading at the
sum frequency. With a 60 ohm, 4 pF low-pass and the wide pair below, the model bench at tt gave
0.48 dB with 200 ohm terminations, 0.53 dB with 250 ohm and 0.57 dB with 300 ohm, against the row's
0.5 dB (noise figure 14.44, 13.94 and 13.60 dB). The 20 mA buffer with 150 ohm and the same
low-pass had given 0.41 dB. With 250 ohm the low-pass at 120 ohm and 2.7 pF gave 0.38 dB and
14.53 dB, and at 90 ohm and 3.4 pF 0.44 dB and 14.27 dB, which is kept.

## IF buffer noise figure above 13 dB

The kept buffer (250 ohm terminations, 90 ohm and 3.4 pF low-pass, 10 kohm gate bias, a pair of
100 fingers at L 0.2 um with 29 ohm of R_S, 650 tail units, 264 ohm loads and bleed sources at 70%
behind 26 ohm) draws 14.6 mA and gives a noise figure estimate of 14.20 dB at tt, 13.56 dB at
ss_cold, 15.52 dB at ss_hot, 14.61 dB at ff_hot and 13.49 dB at sf_cold (`signoff sim
signoff/spruce_ring.toml model --corner tt,ss_cold,ss_hot,ff_hot,sf_cold -j 3`, extracted quad),
against 16.7 to 18.8 dB before and an aim of 13 dB. A .noise run of the buffer deck at tt splits
its output noise into the low-pass resistors (25%), R_S (19%), the pair (18%), the bleed sources
(24%, two thirds of it in their degeneration), the terminations (7%), the loads (4%) and the gate
bias (3%). Counted in units of the source's own noise at tt, the pair and its R_S alone make about
9 of the 20 that 13 dB allows, and the low-pass cannot shrink further without the model's gain
error passing 0.5 dB. 13 dB at every corner therefore needs more current in the pair or a
termination that makes no noise.

## Model gain error from a quad fitted on a resistive source

With the 250 ohm terminations the model bench's gain error rose to 0.44 dB at tt and 0.43 dB at
ss_hot, against 0.15 dB with the 150 ohm buffer, and every larger termination passed the 0.5 dB
row. The quad's deck drove the RF terminals from 100 ohm a side, while the chain sees the tuned
fixture, which terminates the image band and the bands about the LO harmonics quite differently.
The IF current that the quad sends back into those bands sets part of the IF voltage, and the
higher the IF impedance the more it counts. Fix: benches/model/quad_lo.sp drives the quad from
50 ohm through the same fixture and reads the terminal currents through 0 V sources. The gain error
fell to 0.010 dB at tt and 0.013 dB at ss_hot (`signoff sim signoff/spruce_ring.toml model --corner
tt,ss_hot`, extracted quad, same buffer), and the IM3 products still stand 32 dB above the fit's
floor.

## Noise figure at ss_hot against the termination

With the model fitted behind the fixture, the termination was raised again on the 14.6 mA buffer,
at ss_hot, where the noise figure estimate is highest (`signoff sim signoff/spruce_ring.toml model
two_tone return_loss --corner ss_hot` on copies of the design, extracted quad):

| Terminations, low-pass | NF estimate | IIP3 | RF return loss |
|---|---|---|---|
| 250 ohm, 90 ohm and 3.4 pF | 15.91 dB | +14.17 dBm | 13.38 dB |
| 300 ohm, 90 ohm and 3.4 pF | 15.59 dB | +13.91 dBm | 12.66 dB |
| 350 ohm, 90 ohm and 3.4 pF | 15.35 dB | +13.71 dBm | 12.15 dB |
| 350 ohm, 58 ohm and 4 pF | 15.04 dB | +13.70 dBm | 12.65 dB |
| 400 ohm, 58 ohm and 4 pF | 14.88 dB | +13.56 dBm | 12.35 dB |
| 300 ohm, 58 ohm and 4 pF | 15.26 dB | +13.89 dBm | 13.03 dB |

Each step buys about a third of a dB of noise figure and costs as much IIP3 and RF match, because
the RF port sees the IF termination through the commutation and the fixture loses more into a
higher input resistance (0.98 dB at ss_hot against 0.72 dB with the 150 ohm buffer). The last line is
kept. At ss_hot the pair and its R_S still make 36% of the output noise, the bleed sources 23% and
the low-pass resistors 20%, and ss_hot sits at 85 C, where every device's noise is 0.9 dB higher
against the 290 K source. 13 dB there needs about half the buffer's noise at the same IIP3, which
neither the termination nor the low-pass can give at 15 mA. The figure stays open in signoff/pending
with the best result.

## LO gate overshoot: coupling against supply ringing

lo_path now prints the gate's settled high level (the local vddlo's median over whole cycles plus
the gate's median offset from it in the middle half of each high interval), the overshoot above it
and the local vddlo's own peak above its mean. On the landed extracted quad (P 200, N 90), `signoff
sim signoff/spruce_ring.toml lo_path --corner tt,ff_hot --samples 0` gave an overshoot of 84.2 mV at
tt and 69.5 mV at ff_hot. The same runs from a scratch copy of the bench whose harness fed vddlo
through 1 pH instead of 1 nH (not committed) gave these figures:

| Extracted quad, landed sizes | tt, 1 nH | tt, 1 pH | ff_hot, 1 nH | ff_hot, 1 pH |
|---|---|---|---|---|
| Overshoot (mV) | 84.2 | 84.8 | 69.5 | 66.6 |
| vddlo peak above its mean (mV) | 21.8 | 4.6 | 25.8 | 5.0 |

The gate peaks 37 to 39 ps before the falling edge reaches 90%, when the last stage's input starts
to rise and vddlo sits at its median, and the gate then stands 80 mV (tt) and 62 mV (ff_hot) above
the local vddlo. So at least 95% of the overshoot is the last stage's gate-drain coupling, and the
ringing of the 1 nH feed adds nothing at tt and 3 mV at ff_hot.

## Ground bounce at ff_cold_high

With 120 fF from lo_dn to lo_p and from lo_dp to lo_n (ideal capacitors in a scratch copy of the
extracted netlist, landed sizes), the overshoot fell to 15 to 24 mV at the locked corners but stayed
at 33.6 mV at ff_cold_high (`signoff sim signoff/crossings/spruce_ring_crossings.toml lo_path
--corner ff_cold_high --samples 0`), where vddlo stood 62 mV above its mean. A scratch bench that
saved v(vss) showed vss ringing by 80 mV at about 20 GHz on its 0.2 nH after each edge, while vddlo
less vss rang by only 11 mV. The gates rose in 38.6 ps and fell in 24.0 ps (without the capacitors),
so their common mode dipped at every crossing and pushed charge through the switch channels into the RF fixture. With the
last stage's N at 72 um the vddlo peak fell to 19 mV and the overshoot to 20 mV, but the nominal
offsets moved to -4 ps. Fix: the last stage and the driver's third stage re-balanced together (see
the entry below), so that the rises and falls come closer and lo_dp falls as lo_dn rises.

## Neutralisation with MIM capacitors

Four cap_mim_m3_1 of 5.4 by 5.4 um, one beside each half of the last stage, matched in `signoff
extract signoff/sr_quad.toml`, but spruce/merge_fingers.py reads every X line as a MOS device and
stops with "no w on X15", so `make extract` fails on any kit capacitor in the quad. The MIM also
follows the passives corner while the gate-drain capacitance does not. Simulated as the kit's MIM
in a scratch copy of the extracted netlist (P 230, N 60, stage 3 N 33 P 90), it left 30.5 mV at
ff_hot (low capacitors) and a 60.1 ps rise at ss_hot (high capacitors). Fix: finger capacitors of metal 1 and 2 drawn below each
half in layout/sr_quad.tcl, 108.6 fF from lo_dn to lo_p and 108.5 fF from lo_dp to lo_n in the
extraction, which carries them as wiring. spruce/merge_fingers.py has since been changed to pass the
kit's capacitors through, but the finger capacitors were kept, because the MIM missed at the passives
corners. The schematic names the finger capacitors in a note only, so `--schematic` runs leave them
out, and the capacitance-only extraction gives them at nominal metal, so their spread is not simulated.

## Rising edge at ss_hot_low and vddlo current

The landed design has last stage P 215 and N 85 a phase, driver stage 3 N 36 and P 84 with its
cross-coupled pair at a quarter, and the finger capacitors above. On the extracted quad (`signoff sim
signoff/spruce_ring.toml lo_path --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 0` and the
crossings configuration with `--samples 0`) the overshoot is 16.5 to 28.0 mV everywhere, and the
rises are at most 58.9 ps except 60.4 ps at ss_hot_low. vddlo draws 5.53 mA at tt, 0.35 mA above the landed 5.18 mA. The worst skew of eight
samples is 2.68 ps at ss_cold (`signoff sim signoff/spruce_ring.toml lo_path --corner
tt,ss_cold,ss_hot,ff_hot`). Each try below scaled the device widths in scratch copies of the netlists and the extracted quad:
- cross-coupled pair of stage 3 at a fifth: 5.45 mA, ss_hot_low 60.1 ps, ff_hot 29.0 mV, and with
  10 fF more neutralisation 32.1 mV at ff_cold_high, where the ground bounce came back
- last stage P 205 N 80, stage 3 N 35 P 80: 5.41 mA, but 61.8 ps at ss_hot_low and 60.6 ps at ss_hot
- stage 3 N 40 P 93 with the pair at a fifth: 58.6 ps at ss_hot_low, but 5.54 mA and 30.3 mV at ff_hot
- 64 units of decoupling instead of 44 with the pair at a fifth: 59.4 ps at ss_hot_low, for
  18,000 um2 more MIM
The rise at ss_hot_low and the vddlo current stay open.

## Planted tail fault stopped the model bench at ss_cold

With the quad driven through the fixture at -6 dBm, the fixture's loss left the quad's IM3 only
24.2 dB above the fit's floor at ss_cold and 27.4 dB at sf_cold, and under the planted fault
if_tail_digit_dropped the starved buffer's input pulled it to 18.8 dB at ss_cold. The model bench
then refused its fit and exited 1, so CI counted no value for gsm_margin there and the fault was not
caught (`.ci/run` on a clean clone). Fix: the quad's deck drives -4 dBm, about -5 dBm at the
terminals. The IM3 products then stand 29.8 to 47.1 dB above the floor over the five corners and
24.6 dB at ss_cold under the fault, and the model's IIP3 moves by 0.1 dB or less (`signoff sim
signoff/spruce_ring.toml model` at the five corners, and on a copy with the patch at tt, ss_cold and
sf_cold). The bench's 20 dB floor check is unchanged.

## Quad-alone bench loaded by the old buffer input

The quad's own bench (benches/quad.sp, signoff/sr_quad.toml) loads the quad with a copy of the IF
buffer's input network, and after the buffer was cut to 15 mA that copy still held the 150 ohm
terminations, the 250 ohm and 1.5 pF low-pass, 2 kohm gate bias and a 0.3 pF pair. The quad row then
read +20.09 dBm at ss_hot. Fix: the copy takes the 300 ohm terminations, the 58 ohm and 4 pF low-pass,
10 kohm gate bias and a 0.58 pF pair from the pair's .op at tt. `signoff sim signoff/sr_quad.toml
quad --corner tt,ss_hot,ff_hot` then gave +24.01, +20.69 and +25.33 dBm.

## Power-down: bias-resistor switches of W 1 moved the slicer bias

The first power-down devices in sr_lo_driver opened each slicer bias resistor from the trip replica
with an NMOS switch of W 1 at its replica end. The lo_path runs at 745 MHz then gave 18.3 ps of skew
nominal at ss_hot (2.15 ps without the switches) and a 66 ps rise at lo_p. Cause: with its gate at
vddlo and its channel near 0.8 V, a switch of W 1 is some tens of kohm, so a good part of the slice
swing reaches its far end, modulates its resistance and rectifies into a DC shift of both slices'
bias. Scratch copies of the run folder at ss_hot, `--samples 0`, with the switches shorted, at W 5,
W 10 and W 20: 2.04, 4.23, 2.47 and 2.15 ps, and 59.0, 60.0, 59.2 and 59.1 ps rise. Fix: W 20 in four
fingers. Their drains' capacitance also holds the far end of each resistor still. The clamps and
the replica's switch alone cost 0.1 ps.

## LO duty at 1615 MHz at ss_cold

With the driver as it was for GSM900, lo_path_dcs at ss_cold without mismatch gave duty of 40.6
and 61.5% at the gates and 10.3 ps of skew (41.4 and 60.7%, 9.9 ps before the power-down devices).
A scratch deck that saved every node of the driver showed the limiter's outputs at 0.38 to 0.41 V of
fundamental with 20 to 24% of second harmonic, the slice nodes at 0.34 to 0.37 V, and the first
inverters not reaching the rail (chain_n1 peaked at 1.39 V of 1.62 V), so each chain's duty moved by
8 to 9% by its second stage. Cause: the limiter's 960 ohm loads against its drains, the coupling
capacitors and the slicers' gates put its pole near 0.5 GHz, well under 1615 MHz. Tries in scratch
copies of the netlist, lo_path_dcs at ss_cold nominal:
- without the first cross-coupled pair: 9.1 ps, duty 44.6/53.2%
- loads L 2 at 1 mA: the phases no longer complementary (the post refuses the record)
- tail 1.25 mA, loads L 2.5: 2.21 ps, 45.9/54.6%
- tail 1.5 mA, loads L 2.5: 0.95 ps, 47.4/52.8%
- tail 2 mA, loads L 1.5: 0.61 ps, 48.2/51.8%, 0.6 mA more
- tail 1.5 mA, loads L 2: 0.43 ps, 46.9/53.1%, 0.36 mA more at ss_cold
Kept: tail 1.5 mA (MT W 150 in 30 fingers) with loads L 2, the same swing at 1.5 times the
bandwidth. `signoff sim signoff/spruce_ring.toml lo_path_dcs --corner ss_cold,ff_hot,tt` then gave
3.89 ps in the worst of eight samples (ss_cold, against 6.9 ps), 29.47 mA at tt, and lo_path at
745 MHz at the five corners kept every row (rise 59.4 ps at ss_hot against 60, skew 3.54 ps in the
worst sample). An earlier try that also put lvt devices in the replica and the first inverters lost
GSM900 rows (15.3 ps skew nominal at ss_cold, 64 ps rise at ss_hot) and was dropped.

The whole signoff run of that circuit then read the stretch IIP3 at tt as +14.69 dBm (+15.05 before).
Tail 1.25 mA with loads L 2.5 read +15.05 dBm but 9.25 ps at ss_cold in the worst of eight samples
(sample 5, 2.21 ps nominal), so the kept circuit stayed at 1.5 mA and L 2.

## Two start states of the two-tone reading at tt

The two-tone figure at tt falls on one of two values and nothing between: over scratch copies of the
tt run folder that changed the trip replica's N width (4.4, 4.5, 4.55, 4.6, 4.65, 4.8, 4.9 um), the
limiter (1 to 1.5 mA, loads L 2 to 3) and the time step (1.9 to 2.5 ps), every run read +14.68 to
+14.69 dBm or +15.03 to +15.06 dBm. Two runs either side of a step (replica N 4.55 and 4.6 um) give IF
outputs within 0.24 mV rms of each other, and the whole difference is a slowly moving differential
offset at the IF output (5.4 against 3.5 mV mean over 30 to 80 ns) whose leakage into the IM3 bins
moves the intercept. Two runs to 130 ns, one in each state (limiter at 1.5 and at 1 mA), read +15.29 and +15.47 dBm over 80 to 130 ns. The
LO chains start from their mid-rail operating point, and which edge first resolves them appears to
set the kick that the buffer's 10 kohm, 5 pF gate coupling then takes some 50 ns to forget. Halving
the gate bias resistors did not help (+14.13 and +14.65 dBm, 0.05 dB less gain). The kept replica N
of W 4.6 um, which also brings the trip back to 2.6 mV over the unswitched replica (3.9 mV at W 4.5),
reads +15.04 dBm. The stretch row therefore holds by 0.04 dB in this start state, and would read
+14.69 dBm in the other (signoff/pending, iip3_start_state).

## Driver layout: limiter outputs 2.9% apart

The first drawing of sr_lo_driver put 33.7 fF on limit_p and 34.7 fF on limit_n (`make
lo_driver_pairs`), against the 3% that every complementary pair of the driver must hold. The limiter's
output tracks sat in one channel above the pair, and limit_n's track ran beside the balun input
tracks, which carry their own swing. An empty track between them (t_spare in layout/sr_lo_driver.tcl)
brought the pair to 34.2 and 34.3 fF, 0.35% apart.

## Driver layout: spacing to the MIM plates

The first drawing of sr_lo_driver failed DRC at the MIM field over the chains (capm.2b_a, capm.8 and
capm.11 in Magic's rules: metal 3 islands and via stacks too close to a capacitor's plate) and at a
few places in the chains (nwell.2a, li.3, and met1.2 where the N and P drains of stage 3 met one
track). The islands were moved out of the plates' keep-out, and the top plates are joined on metal 4
in the gaps between the rows of units, because the kit's generator runs the metal 4 strap of each
bottom plate along the unit's whole side and its via4 draws nothing over a top plate.

## Balun layout: metal 1 wider than 3 um at the drain bar

The first drawing of sr_lo_balun failed Magic's met1.3a and the KLayout deck's m4.5ab. Each drain
bar merged with its load's contact into metal 1 more than 3 um wide both ways, which asks for 0.28 um
to the next metal, and the MOS generator's source and drain columns sit 0.25 um apart. The bar now
reaches the load through a neck 2 um wide. The metal 4 extension of C3 was 0.395 um from its top
plate, and wide metal 4 needs 0.4 um.

## Driver outputs carry twice the estimated wiring

The schematic carried 20 fF (cw_lo_dp, cw_lo_dn) on each driver output for a 100 um route. The
extraction of the drawn driver gives 38.6 fF on each, of which 20.0 fF goes to vddlo and 13.3 fF to
vss, nearly all of it between the interleaved drain and source columns of stage 3's PMOS and its
cross-coupled pair rather than in the 16 um of output wire. The signoff run at commit 7850907 reads
6.30 mA on vddlo at tt against 5.98 mA with the driver's schematic (`signoff sim
signoff/spruce_ring.toml lo_path --corner tt --samples 0` at commit b27bf10), and 24.96 mA in all
against 24.52 mA. That stays under the 25.06 mA that the drawn LO path may reach (24.06 mA after the
margins work, plus 1 mA), by 0.1 mA. The drain columns are set by the devices' width and the
generator's pitch, so the figure is kept, and the quad's own bench (benches/quad.sp) now loads its
replica of stage 3 with the extracted 38.6 fF.

## Drawn driver stalls at 1615 MHz at the cold corners

With the drawn driver and balun in the whole circuit (signoff run at commit 7850907), the LO chains
stop switching at 1615 MHz at ss_cold and sf_cold (1.62 V, -40 C). lo_n rests at vddlo and lo_p at
vss in the nominal run, six of the eight ss_cold samples of lo_path_dcs give phases that are not
complementary, and the DCS1800 gain falls to -60 dB at ss_cold. GSM900 at 745 MHz keeps every row.

Probes of the nominal ss_cold run (lo_path_dcs with the driver's inner nets saved) against the same
run with the driver's schematic and its 20 fF output loads:
- the limiter outputs swing 0.82 V peak to peak against 0.93 V, the slice nodes 0.67 V against 0.81 V
- stage 1's outputs no longer reach the rails together (chain_p1 0.33 to 1.61 V, chain_n1 -0.01 to
  0.85 V), so the cross-coupled pair MX1 holds one state and stages 2 and 3 stay put
- the extraction adds 34 fF to each limiter output (7.8 fF of it to the tail and 6.2 fF between the
  two outputs, from the alternating units), 29 fF to each slice node and 23 to 31 fF to each chain
  node

With every wiring capacitor of the extraction removed, the same run switches again (46 and 52% duty,
6.5 ps of skew), and removing any one group alone (limiter, slice or chain nets) does not. A loss of
0.14 V of slice swing is enough to stall the chains, so the schematic had little margin at this
corner. Attempts, each a copy of the
ss_cold run folder with the extracted netlist edited and lo_path's post at 1615 MHz:
1. cross-coupled pair of stage 1 at 0.8 times its width: still stalled
2. stage 1 at 1.25 times its width: still stalled
3. limiter loads L 1.6 with the tail at 1.9 mA, the same swing at more bandwidth: switches, but at 31
   and 69% duty and 7.1 ps of skew
4. tail at 1.8 mA, loads L 2: 33 and 67% duty, 8.6 ps; at 1.9 mA 40 and 62% duty, 9.9 ps
5. cross-coupled pairs of stages 1 and 2 at half their width: 17 and 84% duty
6. coupling capacitors CC1 and CC2 at 14 by 14 um: still stalled; with the tail at 1.7 mA, 16 and
   83% duty
7. tail at 1.7 mA alone: 18 and 83% duty

No attempt brings the duty within 44 to 56% at ss_cold, so the six DCS1800 rows at the cold corners
are open in signoff/pending. The limiter's outputs and the slice nodes need less wiring (units
placed closer, the tail and the opposite output kept off the output tracks) before its current is
raised.

## Skew at ss_cold on the drawn driver

At 745 MHz and ss_cold the nominal skew grows from 1.08 ps on the driver's schematic (`signoff sim
signoff/spruce_ring.toml lo_path --corner tt,ss_cold --samples 0` at commit b27bf10) to 3.93 ps on
its extraction (`make skew30` at commit 7850907), more than the 1 ps that drawing may move it. The
offsets at the two edges have opposite signs (+3.93 and -3.16 ps) and the duty moves from 49.8 and
50.3% to 47.8 and 51.6%, so the phases are not delayed against each other but each is held high
for a different share of the cycle. That is the signature of the slicer's trip meeting a slower
input edge, and we take it for the same loss of slice swing that stalls the chains at 1615 MHz
(above). A run at 745 MHz with the driver's wiring removed was not made. The worst of eight samples
at ss_cold is 4.53 ps in CI and the worst of thirty 6.16 ps, against 15 ps.
