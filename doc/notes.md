# Design notes

Each design failure met while building towlna, with its cause and its fix. Figures met before the stages were drawn are from the schematic, and later ones say whether the stages were simulated from their schematic or their extraction.

## RF chain

**The bare pair cannot keep mu at 1.05 over the mismatch allowance.** On the pair alone, with Cn and Ce and no networks, mu at 121.5 to 123.5 GHz falls to 0.53 at fast_cold with Cbc 15% low, and to 0.75 (stage 1) and 0.99 (stage 2) with Cbc 15% high. The Cn window of the bare pair is narrower than the kit's area spread. We now apply the back-off rule to each stage in place, with its shunt inductors, damping and bias, and to the whole amplifier, which is what the stability bench measures (`make gainplane`).

**mu at the low end sat a few ppm above 1.** Below about 10 GHz the AC-coupled pads look nearly lossless, so mu of the amplifier tends to 1 from above and the stability row was met by 5 ppm at 1 GHz. A 5 kohm rppd from each RF pad to vss lifts the low end to 1.018 and costs 0.1 dB of gain.

**The gain at slow_hot is 13 dB, not the planned 16.5 dB.** U of the pair at slow_hot is about 6.8 dB against a bound of 12.3 dB, and each stage gives about 9.2 dB once backed off. One step more Cn in either stage buys 0.25 dB and goes unstable at fast_cold. We keep the back-off and accept the smaller margin to the specification's 10 dB, which extraction will eat into.

**The tail sinks cannot be both small and saturated.** At 1.5 to 2.5 mA with 0.16 V of Vds, PSP puts the saturation voltage near 0.2 V, so the plan's Vdsat of 0.10 V at 0.13 V of Vds does not hold. A saturated sink would need several times the width, and its drain capacitance sits on the emitters. The tails run slightly linear at slow_cold, where the stage currents fall to 2.66 mA and 4.42 mA (about 12% low) and the gain is still 16.4 dB (tran bench, slow_cold).

**The crossed corner cap wcs with hbt bcs is not unconditionally stable.** At fast_cold conditions with the MIM capacitors at wcs, mu of the amplifier falls to 0.24 near 141 GHz (`make crossed`), and to -1.02 near 180 GHz with Cbc 15% low (`make gainplane`). Each stage in place stays above 1.06, and with 100 ohm terminations the amplifier is stable, but not for every passive termination. Two tries did not close it:

1. A 500 ohm resistor across each collector pair closed the crossed corner but cost about 3 dB at slow_hot, which takes the gain under the specification's 10 dB after extraction.
2. Both neutralization capacitors 5% smaller (sides 1.80 um and 1.46 um) made the crossed corner stable with nominal Cbc and cost 0.36 dB at slow_hot, but broke the mismatch allowance at fast_cold with Cbc 15% high (amplifier mu -0.07 near 106 GHz).

The Cn/Cbc window is narrower than the crossed shift (up to 26%) plus the 15% allowance.

3. The third try changed the structure of the embedding and was made on the extracted stages. Stage 2 now runs with weak emitter degeneration (Ce 176 fF, against 145 fF) and Cn 4.61 fF below its pair's Cbc of 5.25 fF, because the drawn pair adds about 0.38 fF from each base to the opposite collector. Stage 1 has Cn 3.39 fF and Ce 22 fF. Both are picked by `make gainplane` on the extraction, over the six process cases with Cbc moved by 15% either way and 0, 13 and 26 pH in series with each Cn and each Ce part. The locked corners and both crossings with Cbc as drawn now hold with no series inductance, at 11.83 dB at slow_hot (sparam bench on the extraction). The crossing with Cbc 15% low still fails (least mu -0.59 near 146 GHz, `make gainplane`), and so does the crossing with Cbc as drawn once 13 pH sits in series with each Cn (0.95 near 140 GHz).

Three other structures were tried on the schematic and dropped. A series RC across one node pair of the networks (50 to 800 ohm, 3 to 50 fF) left the crossed mu negative, and the same RC across all four node pairs closed it for 6 to 7 dB of gain. Series RLC traps at 160 to 250 GHz cost 1.4 to 10 dB and did not close it. A resistor of 25 to 300 ohm in series with each Cn made every case worse, because the cross-coupled conductance acts as a negative conductance from each collector to its own base. Dummy npn13G2 base-collector junctions as the neutralizer held all six cases for 1.05 dB, but the specification asks for cap_cmim neutralization, so they were not kept.

The failure sits at 140 to 250 GHz. There the pair's effective Cbc falls with frequency, since part of it sits behind the base resistance, while a MIM does not, and series inductance makes Cn grow. Q 15 networks cannot put enough loss there without paying for it at 122.5 GHz, and a MIM cannot follow a junction over the HBT corner. The case stays open and is listed in signoff/pending with these figures.

**Extraction detuned every network.** The drawn pair adds base-to-base (1.85 fF in stage 1, 3.05 fF in stage 2), collector-to-collector (1.52 and 2.00 fF) and cross base-to-collector coupling (0.38 fF a side), and the tail drains add about 6 to 10 fF on each emitter. With the first-cut networks the extracted amplifier gave 11.4 dB at tt, 3.7 dB at slow_hot and Sdd11 of -4.6 dB. The networks are now designed on the extracted cores (`python -m towlna.design.matching`), which brought slow_hot back to 11.8 dB.

**One large Ce made stage 2 unstable above the band once its connection had inductance.** With 13 pH in series with the single 176 fF Ce, the degeneration resonates near 105 GHz and turns inductive above it, and stage 2 in place had mu -0.75 near 250 GHz at fast_cold (`make gainplane` series-inductance sweep). Ce is now split into equal parts, one between each adjacent pair of P and N emitters (two of 2.65 um in stage 1, three of 6.2 um in stage 2), each reached over 1 to 2 um of metal, and the long emitter straps to a central Ce are gone. Each part with 13 pH of its own, and each Cn with 13 pH, now hold the back-off rule at the locked corners with Cbc moved 15% either way. With 26 pH on every branch the least mu at the locked corners is 0.98 near 147 GHz (fast_cold, Cbc 15% low).

**No pair of sides holds the back-off rule with 26 pH.** Three tries aimed at twice the kit's estimate of the series inductance. The split of Ce above was the first, and the choice of Cn and Ce on the extraction with 0, 13 and 26 pH in the sweep (the third try under the crossed corner above) the second. For the third, `make gainplane` (run on the committed design, log in build/gainplane_run.log) graded 35 pairs of Cn and Ce sides a stage around the drawn ones. The eight best of each stage, all keeping 11 dB at slow_hot, hold the rule on the locked corners to 13 pH and no further, and the drawn pairs stay the pick. Pairs below 11 dB at slow_hot were graded but not printed, since they give up the gain margin. The item stays open as series-inductance in signoff/pending, with the best figure of 0.98.

## Neutralization against its drawn branches

The two items above were first judged against a guessed inductance (the kit's RF MIM model, 13 pH, outside its valid plate sizes) and with Cbc moved 15% at the crossings as well, which counts the HBT area spread twice. They are now judged against the drawing. `make layout` estimates every Cn and Ce branch from its drawn runs and via stacks, and `make gainplane` holds the back-off rule (each stage in place at least 1.05 and the amplifier at least 1.02 where it has gain, from 1 to 300 GHz, both modes) with none, once and twice each estimate, at the four locked corners with Cbc moved 15% either way and at the two crossings with the drawn cross coupling moved 20% either way. The attempts under this rule follow, numbered on from the three above.

**4. Cn at the device pairs, two parts a side in stage 2.** Each Cn part was redrawn to join the base of one device straight to the collector of its neighbour, below the row, so that its branch to that pair runs on no bus (7.5 to 8.1 pH a Cn part, 4.2 to 4.7 pH a Ce part). In stage 2 both halves had a part at each outer pair, and each half's base plate then sat over the other part's collector run. The extracted own-half base-collector coupling rose from 0.13 to 0.74 fF a side and the cross coupling from 0.42 to 1.21 fF, the pair's Cbc from 5.30 to 5.91 fF, and with the networks as they were no pair of sides held even the locked corners without any series inductance (least mu -0.3 near 134 GHz at cap_wcs_hbt_bcs, `make gainplane`). Slow_hot fell to 10.9 dB on the assembled chain.

**5. One Cn part a side in both stages.** Stage 2 now has one part a side at its outer pairs, the right one the mirror of the left, like stage 1. The own-half coupling came back to 0.16 fF and the cross coupling to 0.64 fF a side. The 4.10 to 4.35 fF a side that the scans then picked would only just split into two parts above the least MIM of 2.13 fF. Cn and Ce were scanned again on this extraction. The best pairs held the amplifier above 1.04 with twice the estimates at all six cases, but stage 1 in place read 1.036 to 1.048 at the 300 GHz end of the sweep at cap_wcs_hbt_bcs (1.047 even with no inductance), under the rule's 1.05, whatever its Cn and Ce (1.36 to 1.42 um, Ce 2.65 to 4 um). The least value sits at the edge of the sweep and falls toward it, so it was not left as it was.

**6. Loss across the stage 1 collectors above the band.** A series trap of 125 ohm and the least cap_cmim a side, from each stage 1 collector to a common centre, is placed in match_inter, and the networks were designed again on the new extraction with the trap in their model (`python -m towlna.design.matching`). It takes stage 1 in place to 1.06 near 300 GHz, and the rule now holds on all six cases with every branch at up to three times its estimate, so design/branch_budget.toml allows each branch half again its drawn estimate. It costs about 0.5 dB at 122.5 GHz after the new networks. Slow_hot is now 10.78 dB (sparam bench), against about 11.2 dB without the trap, and the least gain of the crossings is 10.28 dB at cap_bcs_hbt_wcs, so the gain margin to the specification is now under 1 dB. A lighter trap gives little back: 100 ohm a side keeps about 0.05 dB more and leaves stage 1 at 1.052, just over the rule.

**One Cn part a side leaves the far devices on the buses.** A review run put each device on its own node of the pair buses, with twice a straight-bar estimate of the bus from the port at the axis, in the crossed configuration's branch netlists. At cap_wcs_hbt_bcs the amplifier fell to a mu of 0.921 at 136.5 GHz and stage 2 in place to 0.931 at 266 GHz, while the same bus with every Cn at its half's common node held 1.059. The devices next to a part are neutralized over a short branch and the far ones over up to 23 um of bus, and that imbalance, not the bus itself, is what fails. The branch estimate follows a part to its nearest device only, so neither make layout nor the crossed configuration sees it. It stayed open as cn-bus until the drawing of the next section closed it. The fix is a part at every P and N pair, which for stage 2 needs parts under the least MIM, so stacked in series, or both halves' parts at each pair without the own-half coupling of attempt 4.

**Stage 1's Cn is not at the centre of its row.** In P N N P the two P devices sit at the row ends, so a part at the centre would reach them over 8.7 um of bus, about 5 pH more than a part at an outer pair. Each part sits at one outer pair instead, mirrored, and reaches the devices of the other pair over the buses, which carry the devices' own base and collector currents anyway.

**A wider Cn base stack raised the estimates.** A 1.64 um base stack needed more TopMetal1 around its TopVia1 cuts (TV1.d), which pushed the base buses down 0.65 um and lengthened the Metal1 run from the base and the Metal2 run to the collector by as much as the stack gained (7.53 and 8.15 pH against 7.50 and 8.14 pH), and raised the couplings. It was taken back. Only the emitter stubs (1.4 um) and the Ce stacks on the N emitter line (1.5 um) are wider, which took the Ce parts from 4.2 and 4.7 pH to 3.9 and 4.2 pH.

## Every device on its own branch

The drawing above neutralized the far devices over the pair buses. Each stage is now drawn with a Cn part at every P and N pair, two cap_cmim in series on one Metal5 plate, stage 1 as P N P N and both stages' halves as mirror images. `make layout` describes the drawing as a graph of pieces, and `make branches` and `make gainplane` put every npn13G2 on its own base, collector and emitter node, joined through that graph. The attempts under this model are numbered on from those above. Each figure is from `make gainplane` (build/gainplane_run.log, device model, twice the estimates) or from `signoff sim signoff/towlna.toml sparam --corner CORNER` on the extracted stages.

**7. The old Cn and Ce on the new drawing.** Each stack's middle plate has about 0.6 fF to its own base and to its own far collector, and stage 2's cross coupling rose from 0.64 to 1.04 fF, so the pair was over-neutralized: with the old networks the amplifier read mu 0.64 at 121.5 GHz at cap_wcs_hbt_bcs with the coupling 20% low, and slow_hot fell to 6.4 dB on the assembled chain. The networks were tuned again on the new extraction and Cn and Ce picked smaller (stage 1 parts of 1.19 um, 2.31 fF a half, Ce 24.6 fF; stage 2 parts of 1.24 um, 3.76 fF a half, Ce 97 fF). With the collector trap kept, the rule held except for stage 2 in place in common mode, 1.041 at 246 GHz at cap_wcs_hbt_bcs, and slow_hot gave 10.22 dB.

**8. Stage 2's Ce parts resonated inside the sweep.** A Ce part of 88 fF with twice its drawn branch (about 12 pH) resonates near 160 GHz, and stage 2 in place fell to 1.03 near 250 GHz at fast_cold in the lumped scan whatever its Cn. Ce was cut to 97 fF (outer parts of 4.6 um, axis parts of 3.24 um), which held stage 2 in differential mode.

**9. Common-mode damping at stage 2's collectors instead of the trap.** Raising stage 2's collector tap feed from about 2 to about 5 ohm (rppd 40 um wide) lifted stage 2 in place in common mode to 1.072 at cap_wcs_hbt_bcs, and moves no differential figure. With every device on its own branch, stage 1 in place held the rule without the collector trap (1.051 at 298.5 GHz, the edge of the sweep), so the trap was removed and the networks tuned again, which gave slow_hot 10.70 dB and the slow crossings 10.42 and 10.45 dB. The rule holds to twice the estimates but fails at two and a half (stage 2 in place in common mode, 1.004 at 230 GHz), so design/branch_budget.toml gives each branch exactly its drawn estimate.

**The gain over mismatch misses by a few hundredths.** Twenty samples at slow_hot with iref at 95 uA give 9.95 to 10.70 dB (sample 14 under 10 dB). The three attempts under this rule are the stage currents raised from 0.75 and 0.83 to 0.8 and 0.9 mA per Nx unit with networks tuned for the worse of slow_hot and its crossing (on the previous drawing, 10.13 dB least over the crossings' samples), attempt 7 with the trap (10.22 dB nominal at slow_hot) and attempt 9 without it. More current is held by the sense rows, which read 28.6 to 28.9 mV at full current against 30 mV at slow_cold and the wcs-rppd crossings, not by the tail headroom (145 mV at slow_cold). The item stays open in signoff/pending.

**The gain peaks 4 GHz below the carrier.** In the sparam bench the gain peaks near 118.5 GHz at every locked corner (doc/plots/sparam.png, from the CI run of commit c97a02e), while the matching model of `python -m towlna.design.matching` tunes the networks at 122.5 GHz, and slow_hot sits about 0.5 dB under its peak at the carrier. The model leaves out something that pulls the networks low, and closing that gap is the next lever for the gain over mismatch. It was not traced in this design.

**An operating point failed on one mismatch sample.** Sample 5 at cap_bcs_hbt_wcs with iref at 95 uA never converged, every gmin and source step failed, and the transient fallback stopped on a too-small timestep. rshunt=1e12 in every configuration, which the stacks' middle plates need anyway, makes it converge. Every bench now fails when ngspice falls back to a transient operating point, which it otherwise reports only in a note. With the stages as now drawn, whose extraction lists its devices in another order, two samples of the crossed configuration (stability bench at cap_wcs_hbt_bcs, sample 3, and sparam bench at cap_bcs_hbt_wcs with iref at 95 uA, sample 4) got NaN in the first Newton solve of the operating point (HICUM's temperature limiting reports it), and the gmin and source steps that followed failed too. noopiter, which begins with gmin stepping, converges both; every configuration sets it.

**The gain-plane core decks fed the old mirror current.** The cores took 50 uA at their ib pin while lna_bias gives 53.3 and 54 uA at the new currents, so the rule was judged at the old stage currents. Each stage's mirror current now sits in one table in towlna/design/embedding.py.

**The crossed layout fault is refused by the branch budget first.** The planted fault draws stage 2's axis Cn parts beyond the row's end, so two devices reach them over the pair buses. Their own branches grow from 12.29 to 14.14 pH against a budget of 13.65 pH, so `make layout` refuses the drawing and no crossed row gets to run. With the budget raised in a copy, the crossed configuration caught it on stage2_mu_cc (1.012 at cap_wcs_hbt_bcs).

## Layout

**Neighbouring rppd segments failed spacing rules** (EXTB.b, pSD.b, Sal.b). The PCells extend their blocking layers 0.2 um past the body, so the sense resistor segments are drawn at least 0.9 um apart.

**The tail resistor failed pSD.j and EXTB.c.** Its pSD came within 0.3 um of the tail gate, and the substrate tie's pSD within 0.31 um of its EXTBlock. The resistor and the tie are offset by 1.45 um and 1.61 um.

**A small cap_cmim failed TM1.a.** The PCell always draws a 1.26 um TopMetal1 square, which sticks out past a MIM under 1.26 um, and a strap ending at the MIM edge left a sliver. The strap now covers the whole square, and clearances are taken from the PCell's own top plate, whose inset changes with the capacitor size.

**Cn at the row ends added long bus runs.** The first drawing had 22 to 34 um of bus between a Cn and its far devices. Moving Cn into the middle first put its plate over the outer base bus and raised the own-half base-collector coupling from 0.03 to 0.2 fF. Each Cn now sits on the first gap between transistors that is clear of Ce, raised off the outer base bus (0.07 to 0.09 fF of own-half coupling).

**Stage 2 cannot be exactly common-centroid.** With three instances a half in one row the slot positions add up to an odd number, so the order P N N P P N leaves the two centroids a third of a pitch apart (1.93 um). Leaving the middle slot empty would make it exact but lengthen every bus by 5.8 um.

**A 16-port `.sp` run took minutes a point.** Three copies of the chain with twelve ports in one `.sp` analysis did not finish a three-point sweep in 11 minutes, while one four-port copy takes under a second. The stability bench now measures the amplifier with a four-port `.sp` and each stage in place by driving a unit AC current into one base or collector node at a time, which gives the stage's impedance matrix.

**ngspice reports the sense node as singular when it meets only two resistors.** After the sense resistors were widened, the gain-plane core deck, which leaves the sense node open, stopped on a singular matrix. The deck now ties it to ground through 1 Gohm.

**The Cn parts at the pairs met four drawing faults.** A stage 1 plate came within 0.1 um of its own Metal5 tongue (M5.b), so a tongue now joins a plate that comes within one Metal5 space. Via rows whose centres were off the 5 nm grid rounded to 0.215 um apart (V4.b), so each via array now snaps its first cut to the grid and steps by the exact pitch. The first fix for the notch pulled a stage 2 tongue onto the plate of the other part of its pair and shorted cp to cn, so a tongue joins only its own plate. The emitter drops found no place once the Cn stacks were added, so their clearance is now taken from the real stack widths with 0.21 um, and the script fails with a message when nothing fits.

**The planted layout fault stopped being caught.** Swapping the collector buses at the axis still matched LVS once no Cn used the buses. The fault now gives stage 1's XCNN1 the collector of the other N device, beside its base device, which joins bn to the collector of its own half.

**The stacked Cn parts met three drawing faults.** A Ce strap left a narrow gap beside its own MIM (MIM and TopMetal1 space), so one TopMetal1 box now runs from the stack to the MIM. Via3 arrays overlapped where the N emitter line climbs on a Ce stack, so the climb moved to -1.95 to -1.55 um. The two collector taps of a pair's Cn parts 0.2 um apart more than tripled the cp to cn coupling (1.46 to 4.95 fF in stage 1), so they sit 0.6 um apart, at about 0.3 pH.

**A mirror-symmetric drawing differs from its image at the axis.** An XOR of each layer against its mirror image finds differences only within 1.95 um of the axis in stage 1 and 3.6 um in stage 2, where the bus and emitter-line crossings, stage 2's two axis Cn collector taps and its two axis Ce bottom plates sit. Any two mirrored paths that cross the axis meet there. This check was run by hand and is not in CI.

**Metal beside a wide line was drawn at the narrow-line space.** Each Cn collector riser on Metal2 ran 0.225 um from its base device's emitter Metal2 (the npn13G2 cell's own, 1.85 um wide) over 1.55 um, and each collector cap's Metal5 plate 0.22 um from its foot over 1.2 um, under the 0.24 um that Mn.e asks beside a line wider than 0.39 um over more than 1 um: 4 places of each in lna_stage1 and 6 in lna_stage2. Both sides of each are wider than 0.39 um, and the kit's KLayout deck, as the sign-off runs it, reports such a space only beside a narrower line (signoff/pending, wide-line-space), so `make layout` checks the wide-line space rules itself. The riser and the plate now keep 0.24 um. The amplifier's least mu where it has gain, at fast_cold with Cbc 15% high, follows the coupling from each collector to the other half's emitter, which the riser sets: with the riser 0.275 um off the device's Metal2, that coupling was 0.25 fF a side under that of the first drawing in stage 1, and the figure 0.879, under the rule's 1.02 (`make gainplane`). So each emitter stub runs on, on the side that faces its pair's other device, to the cell's Metal2 edge, and the riser keeps 0.24 um to the emitter all along. The rule then holds to twice the estimates, with 1.028 there (111.5 GHz, build/gainplane_run.log).

## Bias

**The stage currents followed the supply.** At l=0.13u the tail current follows its Vds, which is about vdd less Vbe less 30 mV, so the stages ran about 9% low at 1.08 V and 7.5% high at 1.32 V whatever the MOS corner (11.5% low at slow_cold). Restoring the currents in a copy of the schematic was worth 0.40 dB at slow_hot and 0.63 dB at slow_cold. A resistor sinking a supply-proportional current from ib only swapped the supply error for a process and rppd error (-19% to -4%). Each stage now has a loop in lna_bias: a replica finger drawn like its tail, with its drain held at the pair's emitter level, tops up the stage's ib pin through a 10 uA error amplifier. The error is now -3.1% to +3.3% over the locked and crossed corners.

**The first loop oscillated near 43 MHz.** With 0.6 pF at the amplifier output against the poles of the replica drain and the ib pin near 100 MHz, the loop rang. 3 pF stopped it but left 29 degrees of margin at 1.32 V and 0 C, where the replica saturates, raises the loop gain and lowers the pole of its drain. A 2% supply step then made the stage current swing 55% past its settled value at fast_cold. 9 pF brings that to 2.3% (bias bench) and the margin to about 61 degrees in a loop-broken deck run by hand, and slows the start-up from 280 to 520 ns at fast_cold and to 814 ns at slow_cold.

**The correction PMOS width set the amplifier's output range.** At 40 um its drain pinned at fast_cold, and at 8 um the output sat near 0.25 V at the slow corners, so the replica drain was 10 to 40 mV off either way. 14 um centres it.

**One loop for both stages raised stage 2's current mismatch** from 6.1% to 6.9% sigma over 20 samples at tt. Each stage now has its own loop, and the sigma is 4.9% and 4.4% at tt, 4.2% and 4.7% at slow_hot, so the loop is about 3% accurate over corners but not over mismatch.

**The tran bench named devices that extraction renumbers.** It read the stage currents from the npn13G2 instances, which an extracted stage does not have under those names. It now reads the currents of the collector inductors in the networks.

**The tail loops read low at 1.0 mA per Nx unit.** The emitter-level reference in lna_bias sat 7 to 9 mV above the pairs' emitters there, so its replica saw more Vds than the tails and the stages ran 7% and 4% low at slow_cold. At 0.8 and 0.9 mA per unit, Xrhb lengthened from 1.7 to 1.76 um brings the error to -0.8% and -2.0%.

**The matching model held the network capacitors at typical.** At the wcs and bcs MIM corners the series capacitors move by about 10%, which moved the networks' centre by about 5%, and the tune looked at slow_hot alone. The model now takes each case's MIM corner, tunes for the worse of slow_hot and its crossing at 122.5 GHz, and holds Sdd11 at -12 dB at all six cases.

## Schematic against extraction

**The schematic of the drawn stages no longer meets every row on its own.** The networks and Cn are chosen on the extracted stages, whose drawn coupling (about 3 fF base to base and 0.38 fF from each base to the opposite collector) the schematic lacks, and LVS refuses the ideal capacitors that could stand in for it. Simulated from their schematics, the stages give 8.35 dB at slow_hot and an Sdd11 of -1.0 dB at fast_cold, and stage 1 alone between its inductors has mu 0.997 at fast_cold (sparam and stage1 benches with --schematic). Every row is judged on the extraction, where they hold.

## Test path

**The plain squaring pair stepped by only 12.6 mV at tt.** With 45 mV peak at the detector, the pair current rises by a few percent of its quiescent value, so the output step is small against the 0.2 V quiescent drop. A replica HBT at the pair's bias now subtracts one device's quiescent current from the output, which doubles the relative step (24.5 mV at tt, 18.2 mV at slow_hot, detector alone).

**A PMOS enable switch barely conducted at slow_cold.** The gate of the PMOS diode in testmux and testbuf sits near 0.5 V at slow_cold, so a PMOS switch in front of it had almost no overdrive and the shift fell to 109 mV. The enable switches there are NMOS.

**The buffer's first stage lost its gain at 20 mV.** The NMOS load has little output resistance, so the plain mirror gave 2.8 to 4.6 mV of following error at 20 mV. A wide-swing cascode load fixed it.

**The buffer needed 52 to 69 ns to settle a 20 mV step to 1%.** That made the whole-circuit test-mode transient, which must run the 122.5 GHz tone at 0.2 ps steps until test_out settles, far too long. The buffer now runs a 60 uA tail and an output stage near 425 uA, with Cc of 22 um square and Rz of about 1.6 kohm, and settles a 25 mV step in 8 to 12 ns.

**The output PMOS bias left a slow tail.** The output step couples into the output PMOS gate through its overlap capacitance, and that node recovered over about 10 ns, leaving 0.3 to 0.5 mV. An rppd and cap_cmim filter on that gate, well below the unity-gain frequency, removed it. It also makes the buffer take about 0.5 us to settle after en rises.

**More bandwidth first cost phase margin.** Raising the unity-gain frequency with more tail current and a smaller Cc brought the margin to about 60 degrees without faster settling. Raising Rz to put its zero near the output pole fixed it.

**The faster buffer's mirror ran in triode.** At a 60 uA tail the 8 um mirror devices had 90 mV of Vds against a Vdsat of 170 mV at fast_cold, giving -2.65 mV of error at 0.4 V. Wider, shorter mirror and cascode devices and a 3 um cascode diode fixed it.

**Low loop gain at 20 mV.** With the output NMOS in triode near 20 mV the second stage gives about 0.36, and the loop gain fell to about 9 (2.08 mV of error at slow_hot). A wider output NMOS and input pair brought the error to 0.8 mV or less.

**The sense zero spread 1.2 mV under mismatch.** With the averaging and reference resistors 0.5 um wide, 12 fixed-seed samples put the zero-current reading between -2.8 and 1.9 mV. At 2 um by 77 um the 20 samples of the sense bench span -0.4 to 0.8 mV.

**The detector leaves the test_out range at typical gain.** With 20.8 dB of gain at tt, a -30 dBm tone gives about 140 mV peak at the detector, whose output then moves from 0.22 V to 0.48 V, above the 0.40 V top of the test_out range (testmode bench, tt). At fast_cold the detector runs to 1.2 V and test_out to 0.93 V. The step still meets the specification's 10 mV by far, and the buffer follows within 6 mV there. A smaller detector load resistor would keep it in range at fast_cold too. This is not changed yet.

**The detector cannot keep both ends of the test_out range over the corners.** The square-law detector turns the amplifier's 14.8 dB of gain spread over the locked corners (11.83 dB at slow_hot to 26.62 dB at fast_cold) into a 26-fold spread of its step (27.8 mV to 721 mV at test_out in the CI run of the earlier testmode deck, extracted stages). At the detector output itself the step runs from 27.7 mV to 966 mV (det_raw_delta_mv in the CI run of the present deck), a 35-fold spread. With its idle output near 0.22 V the step has 0.18 V of room under the 0.40 V top, so even an idle output pulled down to 0.05 V leaves room for a 22-fold spread with the 15 mV we want at slow_hot. Three tries, each on a deck of the detector alone (its schematic, driven with the tone amplitude that the extracted amplifier gives at each corner, 27.5 mV a side at slow_hot and 151 mV at fast_cold, 12 ns at 40 points a period, run at those two corners with `signoff sim`; the deck is not committed). It reproduces the whole-circuit step at slow_hot (27.2 mV against 27.8 mV).

1. A smaller load resistor scales the step and the idle level together, so the spread stays 26-fold. By the arithmetic above it cannot fit.
2. A 520 ohm resistor from the pair's common emitter to ground, with matching resistors under the replica and the reference device, was meant to compress the rectified current at large drive. It cut the step to 13.7 mV at slow_hot and 408 mV at fast_cold, a 30-fold spread.
3. With 1.56 kohm the steps were 7.2 mV and 202 mV, 28-fold. In this range the degeneration lowers the whole curve and leaves the law square, and a resistor large enough to make the rectifier linear would lift the base bus by about 0.3 V, which the 1.08 V supply cannot carry.

So a squaring detector behind this amplifier reads outside 0.02 to 0.40 V at some locked corner, unless the gain spread shrinks below about 13 dB. The detector is left as it was, the test-mode row holds at every corner, and the finding stays open (det-range in signoff/pending).

**The current-reading formula left out half the shift current.** It also took the shift current as 40 uA where it is 41.7 uA, and it ignored the rppd end resistance, which is 35% of the tail degeneration and follows neither the sheet corner nor its temperature. doc/test_mode.md now gives the formula with both terms and its residual error from the sense bench.

## Top and test-mode bench

**A second transient with d_cosim fails.** Icarus under d_cosim starts only once in an ngspice process. After `reset` the second `tran` stops with "mismatched XSPICE/co-simulator input counts: 3/0", and without `reset` it hangs. The testmode bench therefore makes one transient that follows the test program, instead of the two runs of the plan.

**ngspice keeps one maximum step for a whole run.** At 0.2 ps the 600 ns before the tone would take hours. The run has a 100 ps maximum step, and two capacitors outside the circuit, driven in quadrature at six times the carrier only while the tone is on, hold the step near 0.197 ps through truncation-error control. XSPICE lowers trtol to 1 for the whole circuit, which more than doubled the run time, so the deck sets xtrtol to 7, and it sets reltol to 1e-4 itself, since the pilot loses control at 5e-4 (design review T3).

**The 16 ns tone window read an overshoot.** At slow_hot test_out stood 33.9 mV above its level without a tone after 16 ns, against 30.3 mV at the detector, and it rings with a period near 30 ns. The window is now 24 ns (design review T1).

**Icarus counted in seconds.** Without a timescale the simulator ran in units of 1 s, and the d_cosim outputs stayed at 0. The wrapper rtl/towlna_seq_cosim.sv has `timescale 1ns/1ps and is compiled first, so towlna_seq takes it too.

**An unknown band in the input bridge would double tclk edges.** An adc_bridge with in_low below in_high gives an unknown level between them, and a rising tclk then makes two edges at the flops (0 to x, x to 1). The bridge has one threshold at half the supply, behind the Schmitt trigger that already gives a clean edge.

**Small slips.** A `.param` named `det` collided with the subcircuit det ("Undefined parameter"). The first source meant to stop the tone doubled it, because of its series orientation. A second `.noise` names its spectrum noise2, which the noise bench now writes.

## Model

**One S-parameter run of all blocks at once did not finish.** A 22-port run of every block side by side was still going after 5 minutes, where a 4-port run takes 1.6 s. The model bench now runs each block on its own, each with the same bias feeds, so that every run biases the same circuit.

**The detector's coupling node floated at DC.** With its ports behind 1 nF the operating point failed. The pads and the detector inputs now connect straight to the ports at 0 V.

**The first model oscillated in transient.** Negative susceptances, and those of the transadmittances, were realised as integrators, whose gain is very large at low frequency, and the transient stopped with 'timestep too small'. Each block is now a pi of real capacitors and inductors, and its forward source is turned by a first-order all-pass, which has unit gain at every frequency.

**Uncorrelated stage noise read up to 0.65 dB low** (5.75 dB against 6.02 dB at tt, 4.27 dB against 4.92 dB at fast_cold). A second noise run of each stage with 13 fF across both ports now gives the correlation of its two noise currents. A shunt at the input alone leaves the equations singular, and a test covers that.

**ngspice lost a ddt behind a node driven only by noise.** In the noise analysis of the OpenVAF-compiled model, a low-pass whose inner node is driven by a noise source alone had a flat noise transfer of 1 from 1 GHz to 10 THz, while its AC response was right, and the model's NF read 3.44 dB against 6.02 dB. A conductance of 1e-30 S from that node to the circuit (the model's tie parameter) restores it.

**The compression comes from each stage between 100 ohm loads.** Only the forward current saturates in the model, and each stage's saturation current is measured between 100 ohm differential loads, not its own. One stepped-tone transient of the whole amplifier at tt, run by hand outside the bench (-40 to -10 dBm in 2 dB steps), compressed at -21.9 dBm, where the model gives -22.8 dBm, so the model is 0.8 dB pessimistic there. The model bench copies the bias feeds of the stages (resistor sizes and half-inductor resistances) from the three networks, so a change of a network must be copied into towlna/model/decks.py as well.

**The planted model fault is a large one.** Slips in the analog top that move the gain by less than the 1 dB of the model row are not caught by it. With the block Y-parameters at tt composed in Python, the detector on the stage 1 collectors moves the gain by 1.06 dB, on the stage 2 collectors by 0.57 dB, on the input pads by 0.08 dB, and reversed ports of match_inter by 0.11 dB. The planted fault (match_out wired pads first) takes the amplifier to -10.1 dB and the gain error to 29.4 dB at tt.

## Sequencer

**A clear held low from time zero can be missed in Icarus.** The register answers a falling edge of its clear, and at time zero the start-up order is a race, so with rst_n low from the start the register stayed unknown in the first reset bench. With run low the outputs are still 0, but if run rises while rst_n has never fallen the outputs are unknown. The reset bench now drops rst_n after the start, as the test program does (rst_n low, then high), and the testmode bench does the same.

## Benches

**A measure of an expression failed.** ngspice's `meas ... avg` takes a vector, not an expression of two nodes, and `let` after a second transient cannot see the first run's measures by their plain names. The testmode bench measures each node on its own and reads the first run's levels as `tran1.NAME`.

**`signoff sim` runs the mismatch samples too.** With a row that has samples, `signoff sim BENCH` starts the samples (eight at a time) as well. `make sim` passes `--samples 0`.

**The sweeps stopped short of 300 GHz.** A `dec 60` sweep from 1 GHz ends at 292.9 GHz in .sp, while .ac lands on 300 GHz, so the amplifier was not read from 293 to 300 GHz and the two grids of the stability bench differed. The stability and stage benches now sweep `lin 599 1e9 300e9`, which costs the stability bench about 35 s a run instead of 5 s.

**The extracted sense chain was singular at the first operating point.** The four rppd segments of each sense resistor leave inner nets that meet only two resistors. The gain-plane core deck sets `.option rshunt=1e12`, which is invisible at these frequencies.

**The planted circuit fault stopped reaching a simulated netlist.** It miswired stage 2's neutralization in the schematic, but the whole-circuit benches now simulate stage 2 from its layout, so the patch changed nothing they run. The circuit fault is now a reversed inductor coupling in match_inter, which fails the gain row at slow_hot (4.2 dB), and the miswired neutralization is the layout fault, which LVS catches.

**The testmode bench takes about 25 minutes a corner on the extracted stages.** The extraction lists every tail finger as its own PSP device, about 110 of them, and the RF run steps 30 ns at 0.2 ps. One run at fast_cold did not finish in 30 minutes on a loaded machine, so the bench allows 60.

**Several stability figures sit at an edge and say little.** The least mu of every network over the whole sweep sits at 1 GHz, and stage 2 alone reads 1.0851 at 1 GHz at every corner, set by the bench's inductors and ports rather than by the pair. The least mu where the amplifier has gain sits at the low edge of that band (80.5 GHz at fast_cold), where Sdd21 crosses 0 dB. The in-band figures and the gain-plane sweep are the ones to read for the neutralization.
