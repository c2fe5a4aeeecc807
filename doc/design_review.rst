Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases by hand and from the kit's model
parameters, with nothing simulated, and reported eleven faults. The plan was fixed for each of
them and no limit was eased. The table keeps each finding with the test or run that covers it
and says whether that test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - A diode-connected start-up leg between the mirror nodes conducts at ss_cold and 1.62 V only
       if \|Vthp\| < 0.36 V and lets go at ff_hot and 1.98 V only if \|Vthp\| > 0.64 V, so no corner
       gives both.
     - serious
     - Current-sensing start-up in sr_bias: a long-L lvt PMOS diode pulls the sense node up, a
       mirror of the core current pulls it down, and the node gates the injection device.
     - startup bench at four ramps and four corners in CI, rows startup and startup_release
       (exists). startup at 10 ns and 10 us at the eleven crossings in `make crossings` (exists,
       doc/crossings.md).
   * - R2
     - With ratio = V_R(end)/V_R(.op), a core stuck at zero in both runs reads about 1, and a leg
       stuck on reads 1.00 with a wrong bias.
     - serious
     - The .op takes .nodeset on the designed state, ratio is 0 when V_R at .op is under 10 mV,
       and leg_pct is printed and locked.
     - Planted fault start_sense_on_vss (leg held on) fails spec:startup_release at every corner
       (exists). The planted fault start_leg_open no longer fails spec:startup, because the core
       now starts without its leg, and stands in signoff/pending. Both runs are recorded in
       doc/failures.md.
   * - R3
     - The balun's common-mode second harmonic widens both high phases when single-ended
       inverters slice each output at its own mean, giving 20 to 44 ps of skew at tt.
     - serious
     - The driver's first stage is a differential limiter deciding on lo_bp - lo_bn.
     - lo_path at tt without mismatch prints both duty cycles (exists); lo_skew row at every
       corner (exists).
   * - R4
     - The skew figure is the larger of two offsets over eight samples, so its worst sits near
       2.5 sigma. With 1.5 ps an inverter, ss_cold fails in about half of the seed sets.
     - serious
     - Budget of 3 ps systematic and sigma <= 1.2 ps an inverter, with wider early stages.
     - lo_skew row with 8 samples at every corner (exists). `make skew30` at ss_cold and at
       ss_cold with the LO at +3 dBm, the largest worst sample of eight (exists, doc/crossings.md).
   * - R5
     - A last LO stage of N 24 um into 330 fF gives 135 to 200 ps edges at ss_hot against the
       60 ps that R_on, IIP3 and skew assume.
     - serious
     - Last stage N >= 72 um and P about 160 um a phase, re-tapered by 3.
     - lo_path prints the 10 to 90% edges of lo_p and lo_n (exists); two_tone at ss_hot
       (exists).
   * - R6
     - The balun's common-source device, biased from the shared input node near 93 mV, is cut
       off. Equal gm also leaves the common-gate output 1.6 dB larger because of gmb.
     - serious
     - Own coupling capacitor and gate bias (vcs from a replica) for the common-source device,
       with gm_CS = gm_CG + gmb_CG.
     - lo_path prints both balun currents from its .op and the amplitude ratio and phase of
       lo_bp against lo_bn at 745 MHz (exists).
   * - R7
     - The buffer sees the commutated RF with its sum tones near 1.63 GHz, so its cubic acts on
       the full amplitude and IM3 rises by 8 dB.
     - serious
     - Series-R shunt-C low-pass ahead of the gates, at least 12 dB down at 1.63 GHz. Since the
       buffer was cut to 15 mA for R22 the low-pass is 58 ohm and 4 pF, whose noise is in series
       with the gate, and it takes the sum tones 8.7 dB (tt) to 10.4 dB (ss_hot) further down than
       the IF at the gates (model bench, lowpass_sum against lowpass_if). The wider pair's larger
       degeneration carries the rest.
     - two_tone on the whole circuit, and the project's iip3_margin row at +13.5 dBm (exist), and
       buffer_two_tone, the buffer alone with its bias at 160 and 180 MHz, run by `make buffer` at
       the four corners (exists, not in CI).
   * - R8
     - At 8 mA, 64 mS and R_S 11 ohm the cascade is +12.1 dBm at tt and +10.2 dBm at ss_cold.
     - serious
     - 300 ohm IF termination, gm R_S about 1, Vov 0.25 V, bias devices of the pair's width bin.
       The 15 mA buffer of R22 runs 600 ohm of termination, gm R_S about 2.6 and Vov 0.12 V.
     - iip3 row at every corner (exists). buffer_two_tone at the eleven crossings in
       `make crossings` (exists, doc/crossings.md).
   * - R9
     - Under constant gm the current spreads 2.1 times, and at ss, 1.62 V, 85 C with low
       resistors the pair enters triode.
     - serious
     - Load drop 0.45 V at tt with 40% of each side's current from PMOS bleed sources. The 15 mA
       buffer of R22 takes 70% from bleed sources degenerated by 26 ohm.
     - two_tone and function at every corner (exist); two_tone prints the least Vds - Vdsat
       over the window of the pair, its tail and the bleed sources, and the pair's Vov (exists).
       two_tone and function at the eleven crossings in `make crossings` (exists).
   * - R10
     - Q 20 windings lose more than the 0.5 dB booked for the fixture.
     - moderate
     - Tuned fixture, its loss measured in every deck that uses it.
     - two_tone prints fixture_loss_db from a terminated copy of the fixture (exists).
   * - R11
     - The 5 pF coupling against the gate and bottom-plate capacitance costs 0.5 to 0.7 dB.
     - moderate
     - Booked in the gain budget; the low-pass was placed ahead of the coupling capacitor.
     - function at tt and every corner (exists).

Review of the corner, layout and model plan
-------------------------------------------

A second review read the specification and the revised plan (supply rule, crossings, layout,
model, datasheet) after the first cut had landed, worked cases by hand and simulated nothing. It
reported five faults and two weaker points, and the plan was fixed for each. Its example model
fault was corrected on the way, because fewer degeneration units in parallel raise R_S and make
the buffer more linear.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R12
     - A model fitted on the quad into its terminations alone, and on the buffer from its own
       source, leaves out the buffer's input network (about 870 ohm at 170 MHz and 270 ohm at
       1.63 GHz on each IF node). The quad reads 0.3 dB high at the IF and 1.7 dB high at the sum
       tones.
     - serious
     - Every block is fitted with its real neighbours attached, and the quad-alone bench is
       loaded by the buffer's input network.
     - benches/quad.sp loads the quad with the termination, low-pass, MIM coupling, gate bias and
       an equivalent of the pair's gate, built of the same kit devices, and names that load in
       its comments (exists, row quad_iip3 of signoff/sr_quad.toml). The model bench reads the
       quad at if_qp and if_qn inside the whole circuit, the buffer from those nodes to its load,
       and the fixture into the IP's measured input impedance, and prints gain_error_db at every
       corner (exists, row model_gain at tt). tests/test_model.py checks the gain through a known
       loaded divider (exists).
   * - R13
     - Crossings judged on runs without mismatch would let a crossing at 7 ps nominal read about
       16 ps with the row's own eight seeds and still be neither kept nor listed. Isolation
       without mismatch reads 260 dB and can never trip the guard.
     - serious
     - lo_path runs at every crossing with the eight fixed seeds of the locked rows, and the
       guard applies to the worst sample.
     - `make crossings`, table in doc/crossings.md (exists, run on the extracted quad).
   * - R14
     - The split-supply crossings sat at their mild cases. The balun drop goes as
       1/(mu Cox R), least at ff, cold and high resistors, largest at ss, hot and low resistors.
     - serious
     - split_a_high at ff, -40 C, high passives, vdda 1.98 V and vddlo 1.62 V; split_lo_high at
       ss, 85 C, low passives, vdda 1.62 V and vddlo 1.98 V. Every whole-circuit deck feeds vddlo
       from its own parameter vdd_lo.
     - two_tone, lo_path with eight samples and function at both splits in `make crossings`
       (exists).
   * - R15
     - With the GSM row at 0 dB, a fault that costs 7 dB of buffer IIP3 fails only at ss_cold,
       and the plan's example slip made the buffer more linear.
     - serious
     - The gsm_margin row takes the margin that +10 dBm at the IP's terminals gives in the same
       test, and the model fault costs linearity at every corner.
     - Row gsm_margin of signoff/spruce_ring.toml at every corner, with its limit of 7.7 dB
       derived beside it; the fault if_tail_digit_dropped (the tail mirror typed 96 for 896)
       fails gsm_margin and, in a second entry, iip3 (exists, in CI). tests/test_model.py checks
       the product of two CW interferers against 3 P - 2 IIP3 (exists).
   * - R16
     - The CI estimate counted one model run and no fault reruns, extraction or kept corners.
     - moderate
     - Estimate rebuilt from the measured first cut, 60 to 90 CPU-minutes for the finished IP.
     - Each landing's closing note gives the CI time and CPU-minutes (exists).
   * - R17
     - The noise estimate left out the source noise folded in from the image band and from the
       bands around the third LO harmonic, 2 to 3 dB optimistic.
     - moderate
     - Single-sideband figure with that folding, weighted by the fixture's response.
     - tests/test_model.py: a noiseless switch and a flat source give 3.01 dB with the image
       band alone and 3.47 dB with both third-harmonic bands, and a fixture 20 dB down at the
       image gives 0.04 dB (exists). The model bench prints nf_db at every corner, labelled an
       estimate (exists).
   * - R18
     - One gate strap a phase cannot reach both ends of the row, and a capacitance-only
       extraction and LVS both miss the gate's distributed RC. Fingers of 5 um contacted at one
       end give about 5 ps a switch.
     - moderate
     - Switch fingers of 2.5 um (32 a switch), and a strap for each phase along each side of the
       row, joined at the row's ends.
     - The gate RC by hand in layout/sr_quad.tcl (1.2 ps a finger); the extracted lo_p and lo_n
       wiring within 2% of each other; lo_path without mismatch on the extracted core at tt beside
       the schematic's (exists, figures in the README).

Cases from a second reading of the plan
---------------------------------------

Two more cases were reported from a reading of the plan and the specification, with nothing
simulated. Each was run on the circuit as it then stood, in the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R19
     - The constant-gm bias spreads the IF pair's current over corners, so the worst IIP3 can sit
       at a crossing that no locked corner reaches, and no row measures it there. The case named
       ff, -40 C and high resistors. On the schematic of the first cut, two_tone gave +14.45 dBm
       at ff_cold_high but +10.54 dBm at sf_cold, below ss_cold's +11.18 dBm, because the
       intercept follows the pair's current more than its Vov.
     - serious
     - The IF tail and the bias replicas take their current from an lvt converter that holds it
       over temperature (0.75 to 1.35 times tt over process). sf_cold is kept as a corner of
       signoff/spruce_ring.toml.
     - iip3 and gain rows at sf_cold in CI (exists); two_tone at every crossing in
       `make crossings` (exists).
   * - R20
     - vdda and vddlo may each sit anywhere in 1.62 to 1.98 V, but every bench fed both from one
       source, so a balun on 1.98 V driving a limiter on 1.62 V was never simulated.
     - moderate
     - Every whole-circuit deck feeds vddlo from its own parameter, and the two split-supply
       crossings run with it. The failure itself did not occur: the limiter's outputs reach the
       slicers through coupling capacitors and the slicers bias themselves at their trip point.
     - lo_path with eight samples, two_tone and function at split_a_high and split_lo_high in
       `make crossings` (exists): duty 49.0 to 51.0% and 48.2 to 51.8%, skew at most 1.61 and
       0.95 ps.

Review of the second-stage plan
-------------------------------

One independent review read the specification and the plan's second stage (margins, power-down,
DCS1800, the rest of the core drawn, run time) after the specification had been built. It worked
cases by hand, simulated nothing, and reported four serious faults. No limit of the specification
was eased. R21 and R22 are covered by the margins work below, and R22 to R24 by the power-down and
DCS1800 modes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R21
     - A gate limit of 1.95 V cannot be met at vddlo 1.98 V, because the last stage holds each
       gate at its own vddlo for half of every cycle, and an on-switch sees vddlo plus the RF swing
       from gate to channel. Slower edges are closed too, since the extracted quad already rose in
       62 ps at ss_cold.
     - serious
     - The aim is the overshoot above the gate's settled high level, 30 mV or less. The last
       stage is neutralised by finger capacitors from the other phase's input, and the last stage
       and the driver's third stage were re-balanced. The datasheet states the gate voltages
       against the kit's documented range.
     - lo_path prints the plateau, the peak and the overshoot, rows lo_overshoot, lo_rise_p and
       lo_rise_n of the project at every corner in CI (exists). two_tone prints the switches'
       largest gate-to-channel and gate-to-drain voltage (exists). The crossings ff_cold_high and
       split_lo_high in `make crossings` (exists, doc/crossings.md).
   * - R22
     - The DCS1800 supply current overruns: the LO path draws 1.35 mA plus 5.2 uA for each MHz,
       12.5 mA at 1615 MHz once drawn, and with the bias, the balun and a 16 mA buffer the total is
       32.4 mA at tt.
     - serious
     - The IF buffer runs at 14.6 mA (650 tail units), with a wider pair at more degeneration,
       degenerated bleed sources, 300 ohm terminations and a 58 ohm, 4 pF low-pass.
     - Rows supply_current_margin (26.5 mA, nominal) and supply_current_samples (27.5 mA, eight
       samples) at tt, iip3_margin and gain_margin at every corner, and noise_figure (13 dB, open
       in signoff/pending) on the model at every corner (exist). lo_path prints vdda's and vddlo's
       currents. Row supply_current_dcs (33 mA at tt, lo_path_dcs at 1615 MHz, which prints the
       split between vdda and vddlo) in CI (exists).
   * - R23
     - The modes' run time was undercounted: 63 decks rather than 25, and a 10 us wake-up or a
       2 us power-down hold would break the per-deck cap several times over.
     - serious
     - Benches sized for CI time: one DCS1800 frequency in CI (function_dcs at 1747.5 MHz, the
       band edges by `make function_dcs_edges`), lo_path_dcs with eight seeds at ss_cold and ff_hot
       and nominal at tt, power-down current from a 50 ns window after the .op, a 0.5 us wake-up
       judged in one deck against its own settled run (5 ps step, about 2.5 CPU-minutes at tt), the
       en cycle as a make target. The configurations run side by side in `make signoff`.
     - The closing note of each landing gives the CI time, CPU-minutes and longest deck (exists).
       Rows power_down_current and wake_up at every corner in CI; `make en_cycle`,
       `make power_down_split` and `make wake_leg_open` (exist, results in doc/datasheet.md).
   * - R24
     - In power-down the slicer bias resistors tie inputs pulled to opposite rails through the
       trip replica, 25 uA with 36 kohm each, over a 10 uA row.
     - serious
     - Every such resistor is opened by a series switch driven by en level-shifted into vddlo,
       identical in both chains (MSB1 and MSB2 in sr_lo_driver, W 20 so that the slice swing does
       not modulate them); the replica is cut by a series switch and the slicer inputs are clamped
       to opposite rails, with dummy clamps so each slice node carries the same drains.
     - Rows power_down_current (100 uA, every corner) and power_down_current_tt (10 uA) in CI; the
       planted fault slice_clamp_to_vddlo, caught by power_down_current_tt; `make
       power_down_split` at the two split-supply crossings (exist).

Review of the drawn LO path
---------------------------

The drawn driver and balun were reviewed against their schematics and the whole circuit's runs on
their extractions (signoff run and `make crossings` at commit 7850907). The table keeps each finding
with the run that shows it and its state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Finding
     - Severity
     - Action
     - Test or run, and its state
   * - L1
     - The driver's wiring of 23 to 34 fF on each limiter, slice and chain net takes the slice swing
       at 1615 MHz and ss_cold from 0.81 to 0.67 V, and stage 1 no longer flips its cross-coupled
       pair. The LO stalls at both cold corners in DCS1800, and the nominal skew at 745 MHz and
       ss_cold grows from 1.08 to 3.93 ps.
     - serious
     - Open. The limiter's units and output tracks are to be redrawn with the tail and the opposite
       output kept off them, and the schematic given more slice swing at 1615 MHz, before the
       limiter's current is raised (seven attempts on the extracted netlist in doc/failures.md).
     - Rows lo_skew_dcs, lo_isolation_dcs, iip3_dcs, gain_dcs, function_dcs and dcs_margin at
       ss_cold and sf_cold in CI (exist, open in signoff/pending).
   * - L2
     - The driver's outputs carry 38.6 fF each against the 20 fF estimate, nearly all between stage
       3's drain and source columns, so vddlo rises by 0.32 mA at tt and the total reaches 24.96 mA
       against the 25.06 mA allowed after drawing.
     - minor
     - Kept. benches/quad.sp loads its replica of stage 3 with the extracted figure.
     - Rows supply_current, supply_current_margin and supply_current_samples at tt in CI (exist,
       met).
   * - L3
     - The driver's own skew row drives lo_bp and lo_bn from fixed levels read at tt (1.335 and
       1.287 V, 0.38 V peak) and nbias from 0.788 V at every corner, so the balun's and the bias's
       own corner shifts stay out of it.
     - minor
     - Kept, because the whole circuit's lo_path and lo_path_dcs rows run the same driver with
       its real neighbours at every corner.
     - Row driver_skew of signoff/sr_lo_driver.toml (exists, met); rows lo_skew and lo_skew_dcs of
       signoff/spruce_ring.toml (exist).
   * - L4
     - The balun's nbias port is a floating stub on metal 2, because the schematic carries the port
       with no device on it.
     - minor
     - Kept for the pin order of the level above; the assembly leaves it unconnected or the port
       goes from both views together.
     - LVS of signoff/sr_lo_balun.toml (exists, match).
   * - L5
     - The wires between the balun, the driver and the quad are not in any run, because the whole
       circuit joins the leaf cells' extractions through spice/spruce_ring.spice.
     - minor
     - Left to the assembly's layout and its own configuration.
     - None yet.
   * - L6
     - Three document claims outran the circuit: power-down figures mostly a part LO cycle at tt,
       LO return loss predating the drawn balun, DCS1800 at -40 C and 1.62 V.
     - minor
     - Qualified in README.md and doc/datasheet.md.
     - Text only.
