Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification, the plan and the kit's model files and working concrete cases by hand. A second reading of the plan added cases R9 to R11. The change that answered them (doc/test_mode.md) was read again by a reviewer who saw only the specification and the plan, which added R12 to R17. R18 was found while the stages were sized. Each finding below is a fault that was shown with a failing case. The last column names the bench, run or test that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In common mode the cross-coupled Cn adds to Cbc and Ce carries no current, so with plain shunt inductors each stage oscillates in common mode (least common-mode mu 0.004 to 0.32 near 45 to 95 GHz at fast_cold).
     - high
     - Centre-tapped shunt inductors of coupled halves, and an rppd damping each centre tap behind a decoupling cap_cmim. The taps are differential virtual grounds, so no differential figure moves.
     - stability bench (Scc of each stage in place and of the amplifier, 1 to 300 GHz, every corner); common-mode check in ``make gainplane``
   * - R2
     - An HBT replica mirror at the pair's density draws far more than its budget, and run lower it sets the stage-2 current 64% low.
     - high
     - NMOS tail sinks with rppd source degeneration, mirrored from iref. Bases fed from vdd through the centre-tap rppd.
     - tran bench (stage currents and least tail Vds)
   * - R3
     - The slow_cold headroom chain did not close at the planned pair density.
     - medium
     - Pair density at most about 1 mA per Nx unit, and every term of the chain budgeted.
     - tran bench at slow_cold (tail Vds), function row at every corner
   * - R4
     - The kit draws each npn13G2 area with 10% sigma, which moves Cn - Cbc by 0.11 to 0.16 Cbc in the worst of 20 samples and pushes a stage at mu 1.05 across K = 1.
     - high
     - Each pair half is at least two separate instances, and ``make gainplane`` keeps mu above 1 with Cbc moved by plus and minus 15%.
     - stability_mismatch row (20 samples at slow_hot); ``make gainplane``
   * - R5
     - test_en and the selects had two drivers, and with no reset the flops could power up in a test state.
     - medium
     - The sequencer is the only driver, with tclk, rst_n and run as pins pulled down on chip, and run gates every output.
     - sequencer bench (every power-up value of the register with run low, and a clear from every state; rows sequencer_bench and sequencer_reset); testmode bench (the top towlna, whose selects come only from towlna_seq through its drivers)
   * - R6
     - The stage-current sense reads 41 to 46 mV at three of four corners against a 0.05 V floor of the output range.
     - medium
     - The sense is the mean tail degeneration drop, and the buffer follows from 0.02 V with at most 2 mV error.
     - testmode bench (sense levels, buffer error), buffer bench; superseded in part by R9
   * - R7
     - Gear integration at 20 points a cycle under-reads the transient gain by about 2 dB.
     - medium
     - RF transients take a maximum step of a fortieth of the carrier period, trapezoidal integration, and the tran deck prints its AC gain beside the transient one.
     - tran bench (gain_db beside ac_gain_db)
   * - R8
     - The gain budget under-counted the matching losses, and its arithmetic did not add up.
     - medium
     - Input network 0.5 dB, interstage and output 2.5 dB each, stage 1 at 10.5 dB and stage 2 at 11.5 dB at slow_hot. ``make gainplane`` reports the optimum-load Q at each collector.
     - gain row at every corner; ``make gainplane`` report
   * - R9
     - Each sense is about 25 mV at full current, at the buffer's 20 mV floor. A dead stage reads 0 V plus an offset of a few mV, which can look like a good one, and half current is below the range. Nothing in the locked rows reads the sense path.
     - high
     - In test mode both senses and a matched 5 kohm reference are lifted by about 0.2 V by matched currents, and code 11 (state REF) reads the reference. The tester subtracts REF from each sense.
     - sense bench (rows sense_zero, sense_half, sense_full of the project's own configuration)
   * - R10
     - At the 10 MHz tclk of the port table each state lasts 100 ns, too short for a DC meter, and what follows SENSE2 was not stated.
     - medium
     - tclk is a static-capable step input, DC to 10 MHz, one pulse a state, stopped while the meter reads. SENSE2 is held until reset. Written in doc/test_mode.md.
     - sequencer bench (holding SENSE2); testmode bench (the states held 150 ns and more on the tester clock, each read at its end); flow bench (tclk at 100 ns, slack rows at slow and fast)
   * - R11
     - Cn (MIM) and Cbc (junction) come from unrelated process steps, but every corner moves them together. A die with Cn 10% high and Cbc 10% low raises Cn/Cbc by 22% and lies outside every run.
     - high
     - ``make gainplane`` also runs the crossed corners (cap wcs with hbt bcs, cap bcs with hbt wcs), each with Cbc moved by plus and minus 15%, and Cn and Ce keep mu above 1 there.
     - ``make gainplane`` crossed cases; ``make crossed`` stability sweep. Still open: at cap wcs with hbt bcs the amplifier's own least mu is below 1 near 141 to 179 GHz (see doc/notes.md), listed in signoff/pending
   * - R12
     - The shift cancels only as well as the sense and reference shift paths match. With separate mirrors of ordinary size, 3 sigma of current mismatch is 6.6% of 0.2 V (13 mV), so half and full current overlap. Corner runs carry no mismatch and cannot see it.
     - high
     - One shift source, steered by the mux to the node being read, and wide averaging and reference resistors (2 um by 77 um). The zero-current rows also run on 20 fixed-seed mismatch samples.
     - sense bench, rows sense1_zero_mismatch and sense2_zero_mismatch (20 samples at tt)
   * - R13
     - The tail current is mirrored from iref, so the degeneration drop follows the rppd corner. A plain (SENSE - REF) / 25 mV reads a 3 mA stage as 2.7 mA at res bcs and 3.3 mA at res wcs.
     - medium
     - The test program computes the current ratiometrically, I = (SENSE - REF) / REF x Ishift x Rref / Rdeg, in which sheet resistance, temperature and iref cancel. Written in doc/test_mode.md.
     - none yet, the test program is not part of this project; the sense rows carry the corner spread within their limits
   * - R14
     - The plan had run gate the outputs while keeping the state, and the change had run low return to OFF. Under the gating reading a die left in SENSE2 stays there, and the reading labelled DET is a sense. Built as tclk AND run, raising run with tclk high makes a clock edge.
     - medium
     - run low clears the sequencer asynchronously like rst_n, and run is used in the next-state logic, never to gate the clock. Written in doc/test_mode.md.
     - sequencer bench (a clear by run from every state, run rising while tclk is high); planted fault tests/faults/sequencer_sense2_wraps.patch
   * - R15
     - REF, DET and both senses all sit near 0.2 V, so a missed or doubled tclk edge cannot be seen, and a slow edge without hysteresis can count twice.
     - low
     - A Schmitt-trigger tclk input with a stated edge rate, and the state register holding (test_en, test_sel1, test_sel0) directly. Written in doc/test_mode.md.
     - sequencer bench (stepping and holding); testmode bench (circuits/testin.spice on each pin, 5 ns edges through 1 kohm, select codes of every state checked as select_errors)
   * - R16
     - tclk had no pull-down, so a floating pin in the product draws shoot-through current in its input stage.
     - low
     - tclk is pulled down on chip like rst_n and run. Written in doc/test_mode.md.
     - circuits/testin.spice (about 50 kohm rppd on each pin); testmode bench. The power bench still runs towlna_analog, without the input cells, so no bench reads a floating pin's current
   * - R17
     - R11 understated the crossed shift. The kit moves cjc by 13%, so Cn/Cbc reaches 1.26 at cap wcs with hbt bcs, beyond what the mu 1.05 back-off was sized for, and it did not say at which supply and temperature the crossed cases run.
     - high
     - The crossed cases run at the conditions of the corner they stress (cap wcs with hbt bcs at fast_cold, cap bcs with hbt wcs at slow_hot), in design/crossed.toml.
     - ``make crossed``; still open at cap wcs with hbt bcs, listed in signoff/pending
   * - R18
     - The plan's tail line (Vds at least 0.13 V with Vdsat at most 0.10 V) cannot hold for sg13_lv at 1.5 to 2.5 mA: PSP gives a saturation voltage near 0.2 V there, and a saturated sink needs several times the width and drain capacitance on the emitters.
     - medium
     - The tails run slightly in the linear region at slow_cold (least Vds 0.16 V), where the stage currents fall by about 12%. The gain row still holds there.
     - tran bench (stage1_ma, stage2_ma and tail_vds_mv at every corner)
   * - R19
     - Found on the testmode bench. The detector was sized for 10 dB of amplifier gain, but the gain is 20.8 dB at tt and 28.3 dB at fast_cold, so at -30 dBm the detector output moves from 0.22 V to 0.48 V at tt, past the 0.40 V top of the test_out range, where the buffer falls 6 mV behind.
     - low
     - None yet. The test-mode row holds at every corner. Scaling the detector load down keeps tt in range but scales the slow_hot step (36 mV) down with it, and that step is the binding one once extraction takes its share of the gain; fast_cold stays out of range either way. A detector that compresses above the range is the likely fix. This trade was worked by hand, not simulated.
     - testmode bench (det_delta_mv, det_raw_delta_mv); listed in signoff/pending

Review of the first cut
-----------------------

The first whole circuit was read again on the schematic at the four locked corners, with ``make crossed`` and the sparam bench at the two crossed corners, and the least mu of every network recomputed from the stability raw files. A later reading of the revised plan added C9 to C12. The fixes of C1 to C6 and C9 to C12 are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - mu_min is pinned near 1.02 at 1 GHz for every network and every mismatch sample, where the AC-coupled pads make the amplifier nearly lossless, so the judged figure says nothing about the neutralized stages.
     - medium
     - The stability bench and the stage benches also print, for each network and mode, the least mu where Sdd21 is above 0 dB and its frequency. The locked row keeps the whole sweep.
     - stability bench (``mu_dd_amp_gain`` and the like), stage1 and stage2 benches (``mu_dd_gain``); tests of the masked least mu in tests/test_gain.py
   * - C2
     - At cap wcs with hbt bcs the amplifier's mu falls to 0.24 near 141 GHz, and at cap bcs with hbt wcs the gain is 11.7 dB before extraction.
     - high
     - Third try, a change of structure on the extracted stages: under-neutralized stage 2 with weak emitter degeneration, Ce split into parts beside the emitter pairs, networks designed on the extracted cores. The crossing now holds with Cbc as drawn, not with Cbc 15% low (least mu -0.59). Three tries are recorded in doc/notes.md.
     - ``make gainplane`` (six cases, Cbc shifts, series inductance); ``make crossed``; still open, listed in signoff/pending
   * - C3
     - Gmax of a two-port with s12 about 1e-17 of s21 comes out 0, because K - sqrt(K^2 - 1) cancels.
     - medium
     - MAG = abs(s21/s12) / (K + sqrt(K^2 - 1)), written so that K^2 cannot overflow.
     - tests/test_gain.py, a nearly unilateral two-port whose unilateral gain is known by hand
   * - C4
     - The stage currents fall 7 to 12% at slow_hot and slow_cold, where the gain row binds, because the tails run slightly linear.
     - medium
     - A current loop a stage in lna_bias: a replica finger drawn like the tail, with its drain held at the pair's emitter level, and an error amplifier that tops up the stage's ib pin. The error is now -3.1% to +3.3% over the locked and crossed corners, against -11.5% to +8% before.
     - tran bench (``stage1_error_pct``, ``stage2_error_pct`` at every corner); bias bench (rows bias_startup1, bias_startup2, bias_loop1, bias_loop2); ``make crossed``
   * - C5
     - The drawn pair adds base-to-collector coupling of its own, of the order of the 0.16 fF between Cn and Cbc in stage 1.
     - high
     - Cn and Ce are picked by ``make gainplane`` on the extracted stages, and the layout script takes the capacitor sides from a table. The extraction adds 0.38 fF from each base to the opposite collector, so both stages now sit below Cbc in Cn.
     - ``make gainplane`` on build/extracted; every whole-circuit bench simulates the extracted stages; towlna_core spec rows
   * - C6
     - .ci/run named a kit the design does not use.
     - low
     - PDK=ihp-sg13g2 in .ci/run.
     - .ci/run
   * - C7
     - At -30 dBm the detector output passes the 0.40 V top of the test_out range at tt and fast_cold.
     - low
     - Out of reach with a squaring detector behind a gain spread of 14.8 dB (three tries in doc/notes.md). The test-mode row holds at every corner.
     - testmode bench; listed in signoff/pending (det-range)
   * - C8
     - The plan was out of date on the test mode and the test-path budget.
     - low
     - The plan carries five states and the 0.5 mA buffer.
     - doc/test_mode.md
   * - C9
     - A pick that passes the Cbc -15% case of the gain-plane run can still oscillate at cap wcs with hbt bcs, which moves Cn/Cbc by 21%.
     - high
     - Every pick is checked against the four locked corners and both crossings, each with Cbc moved 15% either way.
     - ``make gainplane`` (back-off rule on all six cases); still open at the crossing with Cbc 15% low
   * - C10
     - Series inductance in the Cn branch and the Ce connection is invisible to a capacitance extraction. With 13 pH in series with one 176 fF Ce, stage 2 had mu -0.75 near 250 GHz at fast_cold.
     - high
     - ``make gainplane`` sweeps 0, 13 and 26 pH in series with each Cn and each Ce part, 13 pH being the kit's RF MIM model with its feeds. Ce is split into parts each reached over 1 to 2 um, and the Cn cross-over lengths are written beside the capacitor table of the layout script. The locked corners hold the back-off rule to 13 pH on every branch, and mu stays above 1 to 20 pH (0.98 at 26 pH, fast_cold, Cbc 15% low).
     - ``make gainplane`` series-inductance sweep; listed in signoff/pending (series-inductance)
   * - C11
     - A testmode bench stepped by the sequencer cannot run at RF steps within a sign-off run.
     - high
     - Planned as two runs. Icarus under d_cosim starts only once in an ngspice process, so a second transient after reset fails, and the bench makes one transient instead: the test program on the tester clock at a 100 ps step, with a 16 ns tone window in DET whose step is held under a fortieth of the carrier period by two pilot capacitors outside the circuit. The run stops with an error if a step of the window is longer.
     - testmode bench (rf_step_ps, select_errors, det_delta_mv at every corner)
   * - C12
     - The model's gain check compared the transistors with themselves.
     - medium
     - Model parameters from block runs, composed in the Verilog-A model, against the whole amplifier's Sdd21.
     - model bench (row model_gain at every corner); planted fault tests/faults/match_out_pads_first.patch, which moves gain_error_db to 29 dB at tt; tests/test_model_fit.py

Review of the change to the drawn stages and the bias
-----------------------------------------------------

The change that picks the embedding on the extracted stages, splits Ce, redesigns the networks and adds the tail loops to lna_bias was read by a reviewer who saw only the specification, the plan, a description of the change and the changed circuits. It ran its own decks on the schematics, with the drawn cross coupling added by hand, over 120 to 180 combinations of the kit's corners, supply and temperature, and 80 to 150 mismatch samples. It did not read the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The tail loop had 29 degrees of phase margin (6.9 dB of gain margin) at 1.32 V and 0 C, and 23 degrees with 100 fF of routing on its nodes, from a loop broken at the gate of the top-up PMOS. The replica saturates at 1.32 V, which raises the loop gain and lowers the pole of its drain.
     - medium
     - The dominant-pole capacitors grow from 3 pF to 9 pF (cap_cmim 78 um square), which gave 61 degrees at the worst combination in the same deck. The stage current swung 55% past its settled value after a 2% supply step at fast_cold before the fix and 2.3% after it.
     - bias bench (rows bias_loop1 and bias_loop2 at every corner); the loop-broken deck was run by hand and is not committed
   * - L2
     - The replica is one 2.4 um finger, so its mismatch limits the loop's accuracy: 4.2% and 4.7% sigma of stage current over 150 samples at slow_hot, against about 3% over corners. The plain mirror it replaced gave 5.5% and 5.7% with a mean 5 to 9% low.
     - low
     - None. The loop is better than the mirror over mismatch too, and the sigma is given beside the corner spread in doc/notes.md. Four fingers at four times the current would halve it.
     - none yet; no row reads the stage current over mismatch

Review of the test path with its sequencer, and of the model
------------------------------------------------------------

The top towlna (three Schmitt test inputs, towlna_seq in d_cosim between XSPICE bridges, three select drivers), the testmode bench built on it, the Verilog-A model with its bench, the flow script and the sequencer's testbenches were read by a reviewer who saw only the specification, the plan, doc/test_mode.md and these files. It ran its own decks by hand: the Schmitt inputs over tt, ss, ff, sf and fs at 1.08 and 1.32 V and 0 and 70 C, a noisy 0.5 us ramp on tclk, the sequencer through its pins in d_cosim, the testmode deck at tt and the no-tone start-up at slow_cold, the step pilot alone at five settings of reltol, and the compiled model against an analytic cascade of random block Y-parameters. It did not run the flow, the model bench, the testmode bench at other corners or the planted faults, and it did not read the extracted netlists. It found the cases below in the testmode bench, and none in the sequencer, the input cells, the select path or the model's composition.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With a 16 ns tone window the judged step is not a settled figure. At slow_hot, where it binds, test_out overshoots the step by about 20% near 16 ns (33.9 mV against 30.3 mV at the detector) and rings with a period near 30 ns.
     - medium
     - The window is 24 ns, where the ringing at slow_hot has fallen to about 1 mV (read from the fall after the tone of the 16 ns run). det_drift_mv (the last 2 ns against the 2 ns before) is printed at every corner and not judged, because at tt and fast_cold the detector output leaves the test_out range (det-range), so the buffer does not settle to it there.
     - testmode bench (det_delta_mv, det_raw_delta_mv, det_drift_mv at every corner)
   * - T2
     - The testmode run takes far longer than the plan's 10 minutes: about 27 minutes a corner with a 16 ns window, nine tenths of it in the window.
     - medium
     - Not fixed. The window cannot be shorter (T1), and a separate RF run that starts in DET cannot be made in the same ngspice process, because Icarus under d_cosim starts only once. The run takes about 40 minutes a corner, and the bench allows 75. The sense rows' mismatch samples run on the sense bench, not on this one.
     - testmode bench run time, given in the README
   * - T3
     - The step pilot holds the window's step at 0.1966 ps only at reltol 1e-4. At 1.5e-4 it gives 0.230 ps, and at 5e-4 it loses control and the window is stepped at the 100 ps maximum. The deck took reltol from the configuration.
     - low
     - The deck sets reltol to 1e-4 itself before the transient. A step in the window longer than a fortieth of the carrier period prints an error line, which voids the run.
     - testmode bench (rf_step_ps at every corner)
   * - T4
     - At slow_cold the buffer came within 0.5 mV of its DET level only 400 ns after the edge, 33 ns before the level without a tone was read.
     - low
     - The tone starts at 600 ns, so DET is read 540 ns after the edge.
     - testmode bench (det_off_mv at every corner)

Review of the complete design, and of the plan for the next steps
-----------------------------------------------------------------

The complete design (both stages drawn and extracted, the model, the sequencer and its flow) was read by two reviewers who had no part in it, one as an analog designer judging it for tape-out and one asking whether each bench and post script measures what its row claims. Each showed its cases with single ``signoff sim`` runs in a copy. The plan for the next steps was then read by a third reviewer, who worked cases by hand and ran nothing (D10 to D14). The neutralization findings (D1, D5, D11 to D13) are answered by the present drawing and checks. The others are answered by later parts of the plan and are listed here with what covers them today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At cap_wcs_hbt_bcs, 26 pH in series with each Cn and 13 pH with each Ce part gave an amplifier differential mu of 0.052 at 140 GHz, and the drawn Cn reached its far devices over up to 20 um of bus.
     - high
     - Each Cn part joins the base of one device straight to the collector of its neighbour at an outer P and N pair, so its branch to that pair runs on no bus. The devices of the other pairs still reach it over the buses (E1). ``make layout`` estimates every branch (7.5 pH for each Cn part, 3.9 to 4.2 pH for each Ce part), and the checks below apply twice that.
     - ``make gainplane`` (twice the estimates at the six process cases); ``make branches`` and signoff/towlna_crossed.toml in CI
   * - D2
     - At -30 dBm the detector output reaches 0.43 V at tt and 1.17 V at fast_cold, past the 0.40 V that the buffer follows, and the NMOS mux switch cannot pass it.
     - high
     - Not built yet: complementary switches, a wider buffer range and a compressing detector law under one budget.
     - testmode bench (det_raw_delta_mv, det_drift_mv printed); det-range in signoff/pending
   * - D3
     - The pairs run with the base-collector junction near zero bias, which limits the swing (input P1dB -28.9 dBm on the model at fast_cold).
     - medium
     - None within the 1.08 V supply and tail sources. Accepted.
     - model bench (input_p1db, a stretch row)
   * - D4
     - No pin has ESD protection.
     - medium
     - Not built yet: the kit's diodes on the CMOS and DC pins in a pin cell that is not drawn.
     - none yet
   * - D5
     - Every judged stability figure reads its least value at 1 GHz, set by the pad bleeds, so the neutralization is not judged.
     - medium
     - A row on the amplifier's least differential mu where Sdd21 is above 0 dB, at least 1.02, and 20 mismatch samples at cap_wcs_hbt_bcs in the crossed configuration.
     - row amp_mu_gain of signoff/towlna.toml (stability bench, every corner); signoff/towlna_crossed.toml
   * - D6
     - The test-mode step is read while test_out still drifts by up to 42 mV, and the bench takes 31 to 42 minutes a corner.
     - medium
     - Not built yet: the ring near 30 ns traced and damped, and a shorter window.
     - testmode bench (det_drift_mv printed)
   * - D7
     - The noise post and the model bench accept a run at the wrong frequency, the stability post a sweep that stops short of 300 GHz, and one test cannot fail.
     - medium
     - Not built yet.
     - none yet
   * - D8
     - The planted model fault moves the transistors, not the model.
     - low
     - None needed for the row; the fault entry is to say which figure moves.
     - model bench (model_gain fault)
   * - D9
     - The model bench copies the networks' bias feeds.
     - low
     - Not built yet: the block decks are to instantiate the circuits' own subcircuits.
     - none yet
   * - D10
     - No single remedy brings the detector into range.
     - high
     - Not built yet (see D2).
     - det-range in signoff/pending
   * - D11
     - Cn parts split over every device pair would be under the least MIM side (1.14 um).
     - high
     - The layout script refuses a part under 1.14 um. Each stage has one Cn part a side, at its outer P and N pairs. Stage 2's 4.35 fF would allow two parts of 2.18 fF, just above the least MIM, but two parts a side at one pair raised the own-half coupling by 0.6 fF and cost about 0.9 dB at slow_hot (doc/notes.md). Stage 1's parts sit at its pairs, not at the centre of the row, where a part would reach its P devices over 8.7 um of bus.
     - ``make layout`` (refusal and branch table)
   * - D12
     - Cbc moved 15% on top of the crossing counts the area spread twice, and the kit's RF MIM model is no inductance floor for a small MIM.
     - high
     - ``make gainplane`` moves Cbc by 15% at the locked corners only, and the drawn cross coupling by 20% at the crossings. Every branch gets none, once and twice its estimate from the drawn metal and via stacks, and the run writes the per-branch budget to design/branch_budget.toml.
     - ``make gainplane``; the 20 mismatch samples at cap_wcs_hbt_bcs in signoff/towlna_crossed.toml
   * - D13
     - A crossed configuration on the capacitance-only extraction passes the D1 drawing, and Ce parts resonate inside the sweep above about 5 pH.
     - high
     - signoff/towlna_crossed.toml simulates the extraction with twice each estimate in series with its capacitor, and ``make layout`` fails on a branch over its budget.
     - signoff/towlna_crossed.toml in CI (stability at ten corners and 20 samples); ``make layout``
   * - D14
     - A sleep row on vdd alone misses the reference current.
     - medium
     - Not built yet: the sleep mode, with iref switched through its real source impedance.
     - none yet

Review of the drawn neutralization
----------------------------------

The change that redraws Cn at the outer P and N pairs, estimates every branch, adds the collector trap and the crossed configuration was read by a reviewer who saw only the specification, the plan, a description of the change and the changed files. It ran nine single-corner stability runs of the crossed configuration in a copy, one of them on branch netlists of its own in which each device sits on its own node of the pair buses. It did not run ``make gainplane``, the mismatch samples or the other benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With one Cn part a side at the outer pairs, the far devices reach it over the pair buses (17.4 um of Metal2 base bus to the far P device of stage 1, about 13 pH, and 23.2 um in stage 2), which the branch estimate, the budget, ``make gainplane`` and the crossed configuration do not see, because the extraction merges each half's bus into one node. With each device on its own bus node and twice the bus inductance from a straight-bar estimate, the amplifier at cap_wcs_hbt_bcs falls to a mu of 0.921 at 136.5 GHz and stage 2 in place to 0.931 at 266 GHz. With the bus once it holds (1.062, stage 2 at 1.030), and with the same bus but every Cn at the half's common node it holds 1.059, so the cause is where Cn sits, not the bus as such.
     - high
     - Fixed as F1 below. Each stage has a Cn part at every P and N pair, and since a part is under the least MIM it is two cap_cmim in series (doc/notes.md, Every device on its own branch).
     - answered by F1 below: a Cn part at every P and N pair, and ``make branches`` with every device on its own node in signoff/towlna_crossed.toml
   * - E2
     - No row of the crossed configuration held the stage half of the back-off rule (each stage in place at least 1.05). With the bus once, stage 2 in place read 1.030 while both rows printed met.
     - low
     - Rows on the least differential and common-mode mu of each stage in place, at least 1.05, at every corner of the crossed configuration, and the differential ones over the 20 samples at cap_wcs_hbt_bcs.
     - signoff/towlna_crossed.toml (stage1_mu_dd, stage1_mu_cc, stage2_mu_dd, stage2_mu_cc and their mismatch rows)

Review of the drawn neutralization and the margins, and of the plans that answer it
-----------------------------------------------------------------------------------

The design with the neutralization drawn against its branches was read by a reviewer who had no part in it, hunting faults at limits and mode changes and against the budgets, who showed each case with single ``signoff sim`` runs in a copy. A separate bus model of the drawing, written from the layout alone, gave F1 and F2. The plan for the mixer was read by a reviewer who worked cases by hand (G1 to G5), and the plan for the robust core by another who worked cases by hand and with small decks of single kit devices (H1 to H5). F1 to F4 and H1 to H5 are answered by the present drawing and checks. F5 belongs to the sleep mode and G1 to G5 to the mixer, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With one Cn part a side at the outer pairs, the far devices reach it over the pair buses. With every device on its own node and the bus estimated, stage 2 in place reads 1.019 at 300 GHz with the estimate once at cap_wcs_hbt_bcs, and with it twice the amplifier reads 0.965 at 137.5 GHz.
     - high
     - A Cn part at every P and N pair, each a series stack of two cap_cmim, so every device reaches its parts on its own short branch. ``make layout`` describes the drawing as a graph of pieces with their estimated inductance, and ``make branches`` puts every npn13G2 on its own base, collector and emitter node, joined through twice that graph, after checking every drawn place against Magic's extraction.
     - ``make branches`` and signoff/towlna_crossed.toml in CI (stability and sparam benches at four locked corners and six crossings, every device on its own node); ``make gainplane`` (its verdict and design/branch_budget.toml from the same model); the planted fault layout_cn_at_one_pair, caught by the branch budget in ``make layout``, and by stage2_mu_cc only with the budget raised (fault-crossed-row in signoff/pending)
   * - F2
     - Stage 1's halves are not images of each other, so its P half's far device is 17.4 um from its part and the N half's 5.8 um, and the mode conversion rises to -10.6 dB with the bus estimate twice.
     - medium
     - Stage 1 drawn as P N P N and both stages' halves as images under the row's mirror, Ce parts included, with stage 2's middle Ce part split in two of opposite orientation. A row holds the amplifier's conversion at 122.5 GHz at least 30 dB below its Sdd21.
     - row conversion_margin of signoff/towlna_crossed.toml (every corner and crossing, 48.9 dB or more in the CI run of commit 60f52fc); ``make branches`` checks every drawn place against the extraction
   * - F3
     - 20 fixed-seed samples give Sdd21 of 9.88 to 10.73 dB at cap_bcs_hbt_wcs and 9.94 to 10.80 dB at ff_low_hot, and no gain row runs samples or states an iref tolerance.
     - high
     - Stage currents raised to 0.8 and 0.9 mA per Nx unit, the collector trap removed where the new drawing lets stage 1 hold the rule without it, and the networks tuned at each case's MIM corner for the worse of slow_hot and its crossing. The iref tolerance is stated as plus or minus 5%, and the sampled rows run at 95 uA. The rows are still missed by up to 0.6 dB.
     - rows gain_mismatch_iref_low of signoff/towlna.toml (slow_hot) and signoff/towlna_crossed.toml (cap_bcs_hbt_wcs, ff_low_hot), both in signoff/pending with their figures
   * - F4
     - The rppd end resistance is 35% of the tail degeneration but 0.35% of the sense reference, so the ratiometric reading errs by -4.3% at slow_hot and +4.2% at fast_cold.
     - low
     - The test program's formula carries each resistor's body and end resistance, with the end at the chuck temperature, and half the shift current.
     - sense bench at tt, slow_hot and fast_cold, with the residual error stated in doc/test_mode.md
   * - F5
     - With iref off and no node held, the tail loops' outputs float and the IP still draws 124 uA at slow_cold.
     - medium
     - Not built yet. The sleep mode holds every loop output and bias node, and its bench runs at the crossings too.
     - none yet; sleep-mode in signoff/pending
   * - G1
     - 6 dB of conversion gain at 1 dB of compression needs 0.448 V peak at IF, which the quad's collectors cannot swing at the planned load drop.
     - high
     - Not built yet. The mixer's input P1dB row is at least -10 dBm, the receiver's P1dB is stated from the chain, and the amplifier's gain step is the lever for strong leakage.
     - none yet; the mixer is not built
   * - G2
     - A 10 MHz IF pole needs about 110 ns of RF transient for a DC reading, and self-heating drifts a run whose dissipation changes.
     - high
     - Not built yet. An IF pole of at least 300 MHz, the IF response from .ac with the quad held, and every transient reading checked for drift.
     - none yet; the mixer is not built
   * - G3
     - .noise with the quad frozen sees neither the source nor the transconductor at baseband, so it gives no noise figure.
     - high
     - Not built yet. The estimate is an explicit sum of the RF section's noise carried by the double-sideband conversion and the baseband sources over the held states, tested on a hand case.
     - none yet; the mixer is not built
   * - G4
     - The noise row sat at 1 MHz, outside the IF band, and a power average over held states mishandles flicker noise.
     - medium
     - Not built yet. The row at 100 kHz with the 1 kHz value stated, white sources averaged by power and slow ones by amplitude.
     - none yet; the mixer is not built
   * - G5
     - With matched devices and a balanced LO the differential LO leak is exactly zero on the schematic.
     - medium
     - Not built yet. The leak read over 20 mismatch samples with a stated LO imbalance, and a DC offset row for the receiver.
     - none yet; the mixer is not built
   * - H1
     - The mirror of the row P N N P maps each half onto itself, so stage 1 converts modes with the bus model whatever its Cn parts.
     - high
     - Stage 1 drawn as P N P N, whose mirror swaps the halves.
     - the layout script (stage 1 order P N P N); row conversion_margin of signoff/towlna_crossed.toml
   * - H2
     - A series stack's middle node has no DC path, so the operating point fails and ngspice quietly falls back to a transient one.
     - medium
     - rshunt=1e12 in every configuration, with the reason beside the stacks in the stage schematics, because a floating plate between two MIMs has no DC path in silicon either. itl1=500 and abstol=1e-11 for mismatch samples whose operating point did not converge. Every bench fails when ngspice falls back to a transient operating point, and Cn is picked on the extraction with the stack drawn.
     - towlna.post.check_operating_point and its tests, called by every bench's post script and by the model bench
   * - H3
     - Fewer, wider devices a half would make each half a single area draw.
     - medium
     - Dropped. Each half keeps two (stage 1) or three (stage 2) Nx 1 instances, each with its own Cn and Ce parts.
     - LVS of signoff/towlna_core.toml against the schematics, which keep the instances
   * - H4
     - The power lever is held by the tail headroom at slow_cold, where more current per Nx unit takes the tails to about 0.13 V.
     - medium
     - Row tail_headroom, the least tail Vds at least 130 mV at every corner (145 mV at slow_cold). The stage current is held by the full-current sense row before the tail headroom.
     - row tail_headroom of signoff/towlna.toml (tran bench, every locked corner, and ss_res_bcs in ``make crossed``)
   * - H5
     - With halves that are true images the nominal conversion is zero, an absolute limit reads about 15 dB harsher at fast_cold than at slow_hot, and the worst over the sweep is not the carrier's.
     - medium
     - The row holds the conversion at 122.5 GHz at least 30 dB below Sdd21 there, on the nominal corners and crossings with the bus model, and prints the samples' conversion without gating.
     - rows conversion_margin (gating, nominal) and conversion_margin_mismatch (stretch, 20 samples at the two slow crossings) of signoff/towlna_crossed.toml
