# towlna

towlna is a 122.5 GHz differential low-noise amplifier for the short-range radar receiver of a wearable vital-sign monitor, on IHP SG13G2. Two common-emitter npn13G2 pairs are placed on the gain plane with cross-coupled neutralization capacitors and capacitive emitter degeneration, backed off from the stable-gain bound so that each stage, in place with its matching networks, stays unconditionally stable at every locked corner. Both stages are drawn, and every figure of the whole circuit is simulated with their extracted layout. A square-law detector hangs on the output, and a test mode brings the detector or either stage's current sense to one pin, so that a wafer tester can grade each die with one CW tone and a DC meter.

```
 rfin_p/n -> match_in -> lna_stage1 -> match_inter -> lna_stage2 -> match_out -> rfout_p/n
                            | sense1                      | sense2                |
                            |                             |                      det
                            +--------------+--------------+-----------------------+
                                           |
                                        testmux <- test_en, test_sel1, test_sel0
                                           |
                                        testbuf -> test_out
 iref -> lna_bias (with a tail loop a stage) -> tails of both stages, det, testmux, testbuf
```

![lna_stage1, 27.4 um x 43.3 um](doc/plots/lna_stage1.png) ![lna_stage2, 43.4 um x 44.3 um](doc/plots/lna_stage2.png)

The drawn stages (lna_stage1 left, lna_stage2 right) come from `make layout`. Each pair sits in one row of the kit's npn13G2 cells, stage 1 as P N P N and stage 2 as P N N P P N, so that the row's mirror maps each half onto the other. Every adjacent P and N pair has its own Ce part and two Cn parts, one from each device's base stub to the other device's collector leg. A Cn part of 1.2 or 1.3 fF is under the least MIM, so each is two cap_cmim in series on one Metal5 plate. Mirrored parts have opposite orientation, and stage 2's Ce part on the axis is split in two. The tails with their mirror device sit below the row. The halves differ from each other's image only within 2 um of the axis in stage 1 and 3.6 um in stage 2, where the bus crossings and stage 2's axis parts meet (an XOR of each layer against its image, which CI does not run). `make layout` describes the drawing as a graph of pieces (drops, bus runs, emitter lines and each part's own branch), each with its estimated inductance, in build/gds/CELL.branches.json, and fails when a part's own branch exceeds design/branch_budget.toml, which `make gainplane` writes. It also fails where metal runs closer to a wide line than the kit's wide-line space rules allow (M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5), which the kit's KLayout deck that the sign-off's drc runs does not report between two wide lines (signoff/pending, wide-line-space).

## Results

Each figure comes from the `signoff run signoff/towlna.toml` of CI on commit 60f52fc, which runs each bench at every locked corner (the figures that are not rows from the same runs' logs), and simulates both stages from their extracted layout (Magic, capacitance only) and every other block from its schematic, which is what `signoff run` judges. The matching networks are tuned to the extracted stages. With the stages from their schematics, which lack the drawn parasitics, the amplifier misses the gain row and is not a working view, so simulate the amplifier with the extracted stages; the schematics serve LVS. The model row compares the composed Verilog-A model with the transistors (extracted stages), and the input P1dB is the model's, a stretch row.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Sdd21 at 122.5 GHz (dB) | at least 10 | 18.18 | 10.71 | 14.18 | 25.80 | sparam |
| Sdd21 over 20 mismatch samples, iref 95 uA (dB) | at least 10 (project row) | | 9.96 to 10.70, missed | | | sparam, 20 samples |
| worst Sdd11, 121.5 to 123.5 GHz (dB) | at most -7 | -17.18 | -20.86 | -19.81 | -12.60 | sparam |
| NF at 122.5 GHz, from .noise (dB) | at most 9, stretch 7 at tt | 6.22 | 8.09 | 6.75 | 5.08 | noise |
| least mu, 1 to 300 GHz, both modes, amplifier and each stage | above 1 | 1.0204 | 1.0185 | 1.0187 | 1.0227 | stability |
| least mu where Sdd21 is above 0 dB, amplifier, differential | at least 1.02 (project row amp_mu_gain) | 1.121 at 91.5 GHz | 1.286 at 95 GHz | 1.198 at 92.5 GHz | 1.061 at 90 GHz | stability |
| least mu over 20 mismatch samples | above 1 | | 1.0182 to 1.0188 (at 1 GHz) | | | stability, 20 samples |
| tone gain in transient, -40 dBm (dB) | at least 10 | 18.12 | 10.65 | 14.12 | 25.68 | tran |
| stage 1 and stage 2 current (mA) | | 3.22, 5.42 | 3.15, 5.27 | 3.17, 5.29 | 3.27, 5.49 | tran |
| stage current error against 3.2 and 5.4 mA (%) | | +0.8, +0.3 | -1.6, -2.4 | -0.8, -2.1 | +2.0, +1.7 | tran |
| least tail Vds (mV) | at least 130 (project row tail_headroom) | 300 | 199 | 145 | 413 | tran |
| buffered detector step, -30 dBm, 24 ns of tone (mV) | at least 10 | 160.6 | 21.6 | 72.6 | 509.1 | testmode |
| the same at the detector output (mV) | | 159.9 | 21.3 | 72.7 | 938.6 | testmode |
| drift of test_out over the last 2 ns of tone (mV) | | -12.7 | -0.8 | -3.2 | +41.7 | testmode |
| supply power, normal operation (mW) | at most 24 at tt | 11.11 | | | | power |
| model's Sdd21 against the transistors' at 122.5 GHz (dB) | at most 1 | 0.0083 | 0.0074 | 0.0076 | 0.0096 | model |
| input P1dB of the model (dBm) | stretch, at least -25 | -22.07 | -16.66 | -18.90 | -28.18 | model |
| buffer phase margin (deg) | at least 45 | 63.7 | 67.7 | 68.3 | 59.4 | buffer |
| sense at zero, half and full current, stage 1 (mV) | -3 to 3, 10 to 15, 20 to 30 | 0.35, 13.58, 26.82 | 0.36, 14.31, 28.25 | 0.36, 14.49, 28.61 | 0.33, 12.81, 25.29 | sense |
| the same, stage 2 (mV) | the same | 0.21, 13.62, 27.02 | 0.22, 14.34, 28.46 | 0.22, 14.52, 28.82 | 0.20, 12.84, 25.47 | sense |
| start-up of the stage currents from the supply ramp, to 90% (ns) | at most 1000 | 648, 646 | 801, 798 | 821, 818 | 523, 521 | bias |
| swing of the stage currents past their settled value after a 2% supply step (%) | at most 20 | 0.29, 0.25 | 0, 0 | 0, 0 | 2.0, 1.7 | bias |

The sequencer and flow rows of the same run give no sequencer failure and no unknown output, flow slack of 0.372 and 0.125 ns and no routing violation.

The gain spreads by 15.1 dB over the locked corners, from 10.71 dB at slow_hot to 25.80 dB at fast_cold. We aim at under 11 dB with slow_hot at 11.5 dB or more, and the design is not there. With every device on its own short Cn branch, each stack's middle plate adds about 0.6 fF to its base and to its collector, and stage 2's cross coupling rose to 1.04 fF, so Cn had to be picked smaller. The stage currents were raised to 0.8 and 0.9 mA per Nx unit and the collector trap was dropped, which brings slow_hot back to 10.7 dB. Over 20 mismatch samples with iref 5% low, one sample at slow_hot sits at 9.96 dB, so the sampled gain rows stay open (doc/notes.md, Every device on its own branch).

The drawn stages are also judged alone in `signoff/towlna_core.toml`, each between its shunt inductors with 50 ohm a side. Both pass DRC and LVS, and the planted layout fault (a neutralization capacitor wired to its own half) fails LVS. These figures come from the `signoff run signoff/towlna_core.toml` of the same CI run.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| lna_stage1 least mu, 1 to 300 GHz, both modes | above 1 | 1.0926 | 1.0934 | 1.0934 | 1.0616 | stage1 |
| lna_stage2 the same | above 1 | 1.0607 | 1.0747 | 1.0686 | 1.0492 | stage2 |

The sense rows, their zero-current reading over 20 mismatch samples at tt, and the bias rows are the project's own rows. The sense bench runs the sense chain from its schematic, with single-bar averaging resistors, and not the drawn stages, whose averaging resistors are four bars in series, so its figures are not those of a die (doc/test_mode.md, Current senses). The buffer bench simulates testbuf, which is not drawn. The open items are in signoff/pending: at -30 dBm the detector output passes the 0.40 V top of the test_out range at fast_cold (det-range, after three recorded tries), the gain spread misses its aim, the gain over mismatch misses by up to 0.6 dB, and the planted fault of the crossed configuration is caught by the branch budget before any crossed row runs. One more concerns the sign-off command itself: its report calls every row of signoff/towlna.toml met "on the schematic", although both stages are simulated from their extraction there. The curves of gain, match and noise against frequency, the model against the transistors and a whole test-mode reading are in doc/datasheet.md.

## Crossed corners

`make crossed` runs each block's shortest bench once at six crossings of design/crossed.toml, outside CI, with both stages extracted. Each crossing moves two device families against each other, or the supply against the temperature, where a block depends on both. The sparam and stability figures below come from the `signoff run signoff/towlna_crossed.toml` of CI on commit 60f52fc, with every device on its own node and twice the drawn pieces' inductance. The tone gain, stage currents and tail Vds come from `signoff sim design/crossed.toml tran --corner CORNER` on commit e62582c (same circuits), and ss_res_bcs's tail Vds from the lna_bias tuning run before the networks were tuned again. The sense, buffer and testmode benches were not run at the crossings on this design, and empty cells were not run.

| Crossing | What it stresses | Sdd21 (dB) | Sdd11 (dB) | least mu | least mu with gain | conversion below Sdd21 (dB) | tone gain (dB) | stage currents (%) | tail Vds (mV) |
|---|---|---|---|---|---|---|---|---|---|
| cap_wcs_hbt_bcs | Cn high against Cbc low, fast_cold conditions | 26.02 | -12.56 | 1.023 | 1.073 | 50.5 | | | |
| cap_bcs_hbt_wcs | Cn low against Cbc high, slow_hot conditions | 10.26 | -13.06 | 1.018 | 1.245 | 48.9 | 10.37 | -1.6, -2.4 | 199 |
| ss_high_cold | slow MOS, 1.32 V, 0 C, fast HBT | 25.48 | -12.95 | 1.019 | 1.054 | 48.9 | | | |
| ff_low_hot | fast MOS, 1.08 V, 70 C, slow HBT | 10.29 | -13.09 | 1.023 | 1.246 | 49.3 | 10.39 | -1.0, -1.9 | 202 |
| ss_res_bcs | slow MOS, low rppd, slow_cold conditions | 14.03 | -18.07 | 1.023 | 1.190 | 50.2 | | | 150 |
| ff_res_wcs | fast MOS, high rppd, fast_cold conditions | 25.58 | -12.85 | 1.019 | 1.054 | 49.0 | | | |

The least gain of the crossings is 10.26 dB at cap_bcs_hbt_wcs with every device on its own node (10.42 dB on the plain extraction, `signoff sim design/crossed.toml sparam`), where the previous design had 10.28 dB on the plain extraction.

## Branch inductance

Magic extracts capacitance only, so the extraction cannot see the inductance of the metal that joins each device to its capacitor parts and to the stage's ports, which decides how far the neutralized pairs can be pushed toward the stable-gain bound. `make layout` estimates it from the drawing: each straight run of metal and each via stack is taken as a straight bar, whose partial self-inductance follows Grover's and Ruehli's formula, with the metal thicknesses and heights read from the kit's ITF file. Pieces on one straight bus take the increment of one bar from the port to their far end, so that a far device's whole path counts the mutual inductance of its collinear pieces, and each bus or emitter-line piece adds a bound on the mutual inductance of the parallel run of the other half beside it.

Each device's path to its port and to its own parts (pH, the estimate once), from `make layout`:

| Cell | Device | Base to port, to its Cn | Collector to port, to its Cn | Emitter to tail line, to its Ce |
|---|---|---|---|---|
| lna_stage1 | q0 (P), mirror of q3 | 7.02, 5.10 | 8.81, 7.56 | 1.10, 2.29 |
| lna_stage1 | q1 (N), mirror of q2 | 3.69, 5.10 | 3.33, 6.21 | 8.23, 3.68 |
| lna_stage2 | q0 (P), mirror of q5 | 14.25, 5.10 | 16.03, 7.56 | 1.20, 2.10 |
| lna_stage2 | q1 (N), mirror of q4 | 9.26, 5.10 | 8.90, 6.21 | 18.74, 3.89 |
| lna_stage2 | q2 (N) | 3.69, 5.10 | 3.33, 7.56 | 13.20, 2.97 and 3.55 |
| lna_stage2 | q3 (P) | 3.69, 5.10 | 3.33, 6.21 | 13.20, 3.34 and 2.97 |

A Cn part's own branch, from both plates to its two devices, is 12.29 or 13.65 pH (the two collector taps of a pair sit at two heights), and a Ce part's 6.0 to 6.5 pH. `make branches` gives every npn13G2 of the extraction its own base, collector and emitter node, and every capacitor plate on a pair net its own node, joined to the extraction's merged net through twice those pieces, and writes build/branches/CELL.spice with the cell's own name and ports. It first checks that Magic's extraction has every drawn device and capacitor at its drawn place, on the nets the drawing claims, and stops on a missing or unreadable file, a device or capacitor that is not drawn, or a piece graph that leaves a terminal unjoined or joins two nets. `signoff/towlna_crossed.toml` simulates the amplifier with these stages and runs the stability and sparam benches at the four locked corners and the six crossings, 20 fixed-seed mismatch samples of the stability bench at cap_wcs_hbt_bcs, and 20 of the sparam bench at the two slow crossings.

`make gainplane` holds the back-off rule (each stage in place at least 1.05 and the amplifier at least 1.02 where Sdd21 is above 0 dB, mu above 1 everywhere, 1 to 300 GHz, both modes) on the same model, at the six process cases with none, half, once, one and a half and twice the estimates, Cbc moved 15% either way at the locked corners and the drawn cross coupling moved 20% either way at the two crossings. Its scan of Cn and Ce sides runs on a lumped model with each part at the stage ports, which is faster and more pessimistic, and only the drawn design is judged with every device on its own node. On the committed design the rule holds to twice the estimates (build/gainplane_run.log): least 1.051 for a stage in place (stage 1 at cap_wcs_hbt_bcs with the coupling 20% low, 298.5 GHz) and 1.028 for the amplifier where it has gain (fast_cold, Cbc 15% high, 111.5 GHz). At two and a half it fails (stage 2 in place in common mode, 1.004 at 230 GHz), so design/branch_budget.toml allows each part's own branch exactly its drawn estimate.

| Figure (stability bench, twice the estimates, every device on its own node) | Limit | Least | Where |
|---|---|---|---|
| least mu, 1 to 300 GHz, both modes, amplifier and each stage in place | above 1 | 1.0185 | slow_hot and cap_bcs_hbt_wcs, at 1 GHz |
| amplifier's least differential mu where Sdd21 is above 0 dB | at least 1.02 | 1.054 | ff_res_wcs |
| stage 1 in place, least differential and common-mode mu | at least 1.05 | 1.083, 1.280 | every corner at 1 GHz, cap_wcs_hbt_bcs |
| stage 2 in place, the same | at least 1.05 | 1.067, 1.073 | every corner at 1 GHz, cap_wcs_hbt_bcs near 250 GHz |
| mode conversion at 122.5 GHz below Sdd21 (dB) | at least 30 | 48.9 | ss_high_cold |
| the same, 20 mismatch samples at the two slow crossings, iref 95 uA | stretch, at least 30 | 31.8 | cap_bcs_hbt_wcs, sample 17 |
| Sdd21 over the same samples (dB) | at least 10 | 9.40 | cap_bcs_hbt_wcs, sample 14 (missed, 10 of 20 samples under) |
| least mu, 20 mismatch samples at cap_wcs_hbt_bcs | above 1 | 1.0224 | sample 16, at 1 GHz |
| amplifier's least differential mu where it has gain, the same samples | at least 1.02 | 1.066 | sample 16 |
| stage 1 and stage 2 in place, differential, the same samples | at least 1.05 | 1.083, 1.067 | every sample, at 1 GHz |
| stage 2 in place, common mode, the same samples (printed, not gated) | | 1.031 | sample 2, under the rule's 1.05 (stage2-cc-mismatch in signoff/pending) |

These come from the `signoff run signoff/towlna_crossed.toml` of CI on commit 60f52fc (SIGNOFF OPEN, only the sampled gain row open). The differential rows of each stage in place read their least at 1 GHz at every corner and sample, where the networks set it, so they do not see the neutralization; the common-mode rows and `make gainplane`, which reads the rule where the chain has gain, do. The planted fault that draws stage 2's axis Cn parts beyond the row's end keeps LVS clean, and is caught by `make layout`, whose branch budget refuses their longer own branches (14.14 pH against 13.65 pH). With the budget raised in a copy, the crossed configuration caught it too, on stage 2 in place in common mode (1.012 at cap_wcs_hbt_bcs).

## Ports

| Pin | Direction | Level | Description |
|---|---|---|---|
| rfin_p, rfin_n | input | AC-coupled, 0 V outside | 100 ohm differential RF input |
| rfout_p, rfout_n | output | AC-coupled, 0 V outside | 100 ohm differential RF output, detector attached |
| vdd | supply | 1.08 to 1.32 V | the only supply |
| vss | ground | 0 V | |
| iref | input | 100 uA into the pin, plus or minus 5%, near 0.5 V | bias reference; the sampled gain rows run at 95 uA |
| tclk | input | CMOS, DC to 10 MHz, Schmitt input, pulled down on chip | tester clock, one rising edge a state |
| rst_n | input | CMOS, pulled down on chip | asynchronous reset of the sequencer, active low |
| run | input | CMOS, pulled down on chip | test mode; low or floating clears the sequencer and gates its outputs |
| test_out | output | 0.02 to 0.40 V | buffered test voltage, loaded by 10 pF and 1 Mohm |

These are the pins of the top `towlna` (circuits/towlna.spice). The analog top `towlna_analog` has test_en, test_sel1 and test_sel0 as ports instead of the three test pins, so that the analog benches hold them directly. In `towlna` they are driven only by the sequencer `towlna_seq`, through a Schmitt input cell on each test pin (circuits/testin.spice) and a small driver on each select (circuits/testdrv.spice). The select codes, the states and the test program are in [doc/test_mode.md](doc/test_mode.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the analog top `towlna_analog` and the top `towlna` |
| rtl/ | the sequencer `towlna_seq` in SystemVerilog, and the wrapper that gives it one input and one output vector for d_cosim |
| tb/ | the sequencer's self-checking and reset testbenches in Icarus, and the script of the sequencer bench |
| flow/ | the script and configuration that take towlna_seq through the stock OpenROAD flow for ihp-sg13g2 |
| models/ | the Verilog-A model of the amplifier |
| layout/ | the gdstk script that draws lna_stage1 and lna_stage2 |
| benches/ | plain ngspice decks, one a bench |
| towlna/ | the measurement code (network conversion, gain plane, noise figure, compression, tone amplitude, partial inductance of a bar, ngspice reader), the bench post scripts, the model's parameter extraction and bench, and the design runs (gain plane, networks, branch netlists, crossings) |
| design/ | the crossings of `make crossed`, and the branch budget that `make gainplane` writes |
| signoff/ | the sign-off configurations (the whole circuit, the drawn stages alone, and the amplifier with the stages' branch inductance), the locked limits and the list of open items |
| tests/ | pytest tests, their ngspice inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review, design notes, test mode and plots |

## Commands

The project needs ngspice 45 (with its d_cosim code model and the Icarus bridge ivlng), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 or newer, KLayout with its Python module (`$PYTHON_EXE`), Magic, Netgen, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, and `signoff`, the project's sign-off command. Only the last line of `signoff run`, when it reads SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole circuit at the typical corner and prints its figures |
| `make check` | the test command: pytest, `make layout`, `make model`, `make cosim`, `make branches`, then `signoff run` on every configuration in signoff/ |
| `make model` | compiles models/towlna.va with OpenVAF into build/models/towlna.osdi |
| `make cosim` | compiles towlna_seq with Icarus into build/towlna_seq.vvp for the testmode bench |
| `make plots` | the datasheet's curves of gain, match and noise figure at each corner and one test-mode reading at tt, from the sparam, noise and testmode benches (the testmode run takes about half an hour) |
| `make plots-model` | the model against the transistors at each corner, from the model bench |
| `make layout` | build/gds/lna_stage1.gds and lna_stage2.gds with each one's branch estimates (CELL.branches.json) and their pictures in doc/plots/; fails on a branch over its budget in design/branch_budget.toml, and on metal closer to a wide line than the kit's wide-line space rules |
| `make tables` | fT, fmax and NFmin of npn13G2 and gm/ID of sg13_lv against current density, into build/tables/ and doc/plots/tables.png |
| `make gainplane` | the gain-plane embedding of both pairs on their extraction (build/extracted, from `signoff extract signoff/towlna_core.toml lna_stage1 lna_stage2`) with the branch estimates of `make layout`, the back-off rule with twice each estimate, design/branch_budget.toml and doc/plots/gainplane.png; fails where the rule is not met |
| `make crossed` | each block's shortest bench at the crossings of design/crossed.toml, with the table in build/crossed/table.md |
| `make branches` | the extracted stages with every npn13G2 on its own nodes, joined through twice the drawn pieces' inductance, into build/branches/ for signoff/towlna_crossed.toml |

The Makefile builds a venv in build/venv with numpy, scipy, scikit-rf, matplotlib, gdstk and pytest from the package registry. A whole `.ci/run` on a fresh clone beside the project took 22 minutes on 8 cores (commit 60f52fc, exit 0, 185 tests passed; towlna_core.toml SIGNOFF PASS, towlna.toml and towlna_crossed.toml SIGNOFF OPEN with only their sampled gain rows open). Most of it is the spec check of signoff/towlna.toml (18 minutes), set by the four testmode runs in parallel, whose 24 ns tone window at 0.2 ps steps cannot be shorter yet (doc/design_review.rst, T1, T2 and D6). Its faults take 2 minutes and signoff/towlna_crossed.toml 2 minutes; the run on commit c97a02e took 54 minutes.
