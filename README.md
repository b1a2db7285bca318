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

![lna_stage1, 27.4 um x 43.3 um](doc/plots/lna_stage1.png) ![lna_stage2, 43.4 um x 43.4 um](doc/plots/lna_stage2.png)

The drawn stages (lna_stage1 left, lna_stage2 right) come from `make layout`. Each pair sits in one row of the kit's npn13G2 cells, with one emitter capacitor between each adjacent pair of P and N emitters and the tails with their mirror device below the row. Each neutralization capacitor is one part a side, below the row at an outer P and N pair, joining the base of one device straight to the collector of its neighbour in the other half, and the right one is the mirror of the left. `make layout` writes each capacitor branch's drawn metal and its estimated series inductance to build/gds/CELL.branches.json, and fails when an estimate exceeds design/branch_budget.toml, which `make gainplane` writes.

## Results

Each figure comes from `signoff sim signoff/towlna.toml BENCH --corner CORNER`, one bench at one corner, on the design of commit 2f3d147 (the later commits change no circuit, bench or drawn shape), and the `signoff run` of CI on commit 595bb1d gave every judged figure again, unchanged. Every figure simulates both stages from their extracted layout (Magic, capacitance only) and every other block from its schematic, which is what `signoff run` judges. The second Sdd21 figure, after the slash, simulates the stages from their schematics, without wire estimates. The networks and the neutralization are chosen on the extraction, so the schematic misses the gain row at slow_hot (doc/notes.md). The other rows were not repeated on the schematic. The mismatch row comes from `signoff sim signoff/towlna.toml stability --corner slow_hot --samples 20`. The benches of the test path read blocks that are not drawn. The model row compares the composed Verilog-A model with the transistors (extracted stages), and the input P1dB is the model's, a stretch row that is missed at fast_cold.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Sdd21 at 122.5 GHz (dB) | at least 10 | 18.21 / 13.34 | 10.78 / 7.20 | 14.33 | 25.48 / 17.88 | sparam |
| worst Sdd11, 121.5 to 123.5 GHz (dB) | at most -7 | -20.35 | -21.94 | -20.67 | -17.63 | sparam |
| NF at 122.5 GHz, from .noise (dB) | at most 9, stretch 7 at tt | 6.03 | 7.98 | 6.60 | 4.86 | noise |
| least mu, 1 to 300 GHz, both modes, amplifier and each stage | above 1 | 1.0204 | 1.0185 | 1.0187 | 1.0227 | stability |
| least mu where Sdd21 is above 0 dB, amplifier, differential | at least 1.02 (project row amp_mu_gain) | 1.101 at 85 GHz | 1.201 at 91.5 GHz | 1.155 at 87.5 GHz | 1.049 at 78.5 GHz | stability |
| least mu over 20 mismatch samples | above 1 | | 1.0182 to 1.0188 (at 1 GHz); where it has gain, 1.187 or more | | | stability, 20 samples |
| tone gain in transient, -40 dBm (dB) | at least 10 | 18.17 | 10.73 | 14.28 | 25.41 | tran |
| stage 1 and stage 2 current (mA) | | 3.03, 5.03 | 2.96, 4.90 | 2.98, 4.93 | 3.07, 5.10 | tran |
| stage current error against 3.0 and 5.0 mA (%) | | +0.9, +0.6 | -1.3, -2.0 | -0.5, -1.4 | +2.2, +2.0 | tran |
| least tail Vds (mV) | | 306 | 206 | 151 | 418 | tran |
| buffered detector step, -30 dBm, 24 ns of tone (mV) | at least 10 | 162.4 | 22.0 | 75.3 | 508.9 | testmode |
| the same at the detector output (mV) | | 161.5 | 21.6 | 75.3 | 925.5 | testmode |
| drift of test_out over the last 2 ns of tone (mV) | | -13.1 | -0.9 | -3.5 | +41.8 | testmode |
| stage 1 and stage 2 sense minus REF (mV) | | 27.5, 27.3 | 28.2, 27.9 | 28.8, 28.4 | 26.4, 26.3 | testmode |
| buffer error (mV) | | 0.46 | 0.63 | 0.19 | 0.48 | testmode |
| select codes that did not arrive, of five states | | 0 | 0 | 0 | 0 | testmode |
| supply power, normal operation (mW) | at most 24 at tt | 10.38 | | | | power |
| model's Sdd21 against the transistors' at 122.5 GHz (dB) | at most 1 | 0.0080 | 0.0070 | 0.0073 | 0.0094 | model |
| input P1dB of the model (dBm) | stretch, at least -25 | -21.93 | -16.82 | -19.03 | -27.83 | model |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | sequencer |
| flow slack at the slow and fast library corners, 5% derate (ns) | at least 0 | 0.372, 0.125 | | | | flow |
| routing violations after detailed routing | 0 | 0 | | | | flow |
| buffer phase margin (deg) | at least 45 | 63.7 | 67.7 | 68.3 | 59.4 | buffer |
| sense at zero, half and full current, stage 1 (mV) | -3 to 3, 10 to 15, 20 to 30 | 0.35, 12.76, 25.17 | 0.36, 13.44, 26.51 | 0.36, 13.61, 26.84 | 0.33, 12.03, 23.73 | sense |
| the same, stage 2 (mV) | the same | 0.21, 12.62, 25.04 | 0.22, 13.30, 26.37 | 0.22, 13.47, 26.71 | 0.20, 11.90, 23.60 | sense |
| start-up of the stage currents from the supply ramp, to 90% (ns) | at most 1000 | 646, 644 | 796, 793 | 814, 811 | 522, 520 | bias |
| swing of the stage currents past their settled value after a 2% supply step, against the first jump (%) | at most 20 | 0.40, 0.37 | 0, 0 | 0, 0 | 2.3, 2.0 | bias |

The gain spreads by 14.7 dB over the locked corners, from 10.78 dB at slow_hot to 25.48 dB at fast_cold. We aim at under 11 dB with slow_hot at 11.5 dB or more, and the design is not there: the drawn branch inductance asked for a little less Cn and a collector trap, which took slow_hot from 11.83 dB to 10.78 dB (doc/notes.md, Neutralization against its drawn branches). The least gain of the amplifier now sits 0.78 dB above the specification's 10 dB.

The drawn stages are also judged alone in `signoff/towlna_core.toml`, each between its shunt inductors with 50 ohm a side. Both pass DRC and LVS, and the planted layout fault (a neutralization capacitor wired to its own half) fails LVS. These figures come from `signoff run signoff/towlna_core.toml` on the same design.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| lna_stage1 least mu, 1 to 300 GHz, both modes | above 1 | 1.0934 | 1.0934 | 1.0934 | 1.0864 at 72.5 GHz | stage1 |
| lna_stage2 the same | above 1 | 1.0825 | 1.0825 | 1.0825 | 1.0825 | stage2 |

Both read their least at 1 GHz, set by the bench's inductors and ports, except stage 1 at fast_cold. The sense rows, their zero-current reading over 20 mismatch samples at tt, and the bias rows are the project's own rows. The bias rows show that each tail loop starts from a supply ramp and settles without ringing, where a loop near 45 degrees of phase margin swings about 20% past its settled value. The sense and buffer benches simulate blocks that are not drawn. Three findings stay open (signoff/pending): at -30 dBm the detector output passes the 0.40 V top of the test_out range at fast_cold (det-range, after three recorded tries), the gain spread misses its aim, and the devices far from their Cn part reach it over the pair buses, which no check models yet (cn-bus, next sections). A third open item concerns the sign-off command itself: its report calls every row of signoff/towlna.toml met "on the schematic", although both stages are simulated from their extraction there, which the pairs of Sdd21 figures above show. The neutralization now holds against its drawn branches as estimated, which closes the two items of the previous design on the crossed case and the series inductance (next sections). The curves of gain, match and noise against frequency, the model against the transistors and a whole test-mode reading are in doc/datasheet.md.

## Crossed corners

`make crossed` runs each block's shortest bench once at six crossings of design/crossed.toml, outside CI, with both stages extracted. Each crossing moves two device families against each other, or the supply against the temperature, where a block depends on both. The figures below come from the same `signoff sim design/crossed.toml BENCH --corner CORNER` runs as `make crossed` makes, on the committed design, three at a time. The testmode runs of `make crossed` (about 35 minutes each) were not repeated on this design, so the detector step is not given.

| Crossing | What it stresses | Sdd21 (dB) | Sdd11 (dB) | least mu | least mu with gain | tone gain (dB) | stage currents (%) | tail Vds (mV) | sense 1, 2 full (mV) | buffer PM (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| cap_wcs_hbt_bcs | Cn high against Cbc low, fast_cold conditions | 25.57 | -13.09 | 1.023 | 1.061 | 25.54 | +2.2, +2.0 | 418 | 23.7, 23.6 | 65.7 |
| cap_bcs_hbt_wcs | Cn low against Cbc high, slow_hot conditions | 10.28 | -15.06 | 1.018 | 1.113 | 10.23 | -1.3, -2.0 | 206 | 26.5, 26.4 | 61.5 |
| ss_high_cold | slow MOS, 1.32 V, 0 C, fast HBT | 25.40 | -17.49 | 1.019 | 1.046 | 25.33 | +1.7, +1.5 | 415 | 27.0, 26.8 | 61.5 |
| ff_low_hot | fast MOS, 1.08 V, 70 C, slow HBT | 10.34 | -15.06 | 1.022 | 1.110 | 10.30 | -0.6, -1.3 | 209 | 23.2, 23.1 | 60.0 |
| ss_res_bcs | slow MOS, low rppd, slow_cold conditions | 14.29 | -20.92 | 1.023 | 1.118 | 14.24 | -2.2, -3.1 | 156 | 23.7, 23.6 | 66.9 |
| ff_res_wcs | fast MOS, high rppd, fast_cold conditions | 25.51 | -17.34 | 1.019 | 1.046 | 25.43 | +3.3, +3.0 | 414 | 27.0, 26.8 | 60.5 |

Every limit of the specification holds in every run, but the least gain is 10.28 dB at cap_bcs_hbt_wcs and 10.34 dB at ff_low_hot, only 0.3 dB above the limit, where the previous design had 11.0 dB. The collector trap that lets the neutralization hold twice its drawn branch inductance costs about 0.5 dB of it. The stability at these crossings with the branch inductance included is in the next section.

## Branch inductance

Magic extracts capacitance only, so the extraction cannot see the series inductance of each Cn and Ce branch, which decides how far the neutralized pairs can be pushed toward the stable-gain bound. `make layout` estimates it from the drawing: each straight run of metal and each via stack from a plate to the terminal of the nearest device it serves is taken as a straight bar, whose partial self-inductance follows Grover's and Ruehli's formula, with the metal thicknesses and heights read from the kit's ITF file. The via stacks carry most of it.

| Cell | Branch | Side (um) | Run length (um) | Layers | Estimate (pH) | Budget (pH) |
|---|---|---|---|---|---|---|
| lna_stage1 | Cn, each half (bp to cn, bn to cp) | 1.39 | 10.85 | Metal1, Metal2, Metal5, TopMetal1 | 7.51 | 11.26 |
| lna_stage1 | Ce, each of 2 parts | 3.31 | 4.38 | Metal2, Metal5, TopMetal1 | 4.17 | 6.26 |
| lna_stage2 | Cn, each half | 1.65 | 10.59 | Metal1, Metal2, Metal5, TopMetal1 | 7.49 | 11.24 |
| lna_stage2 | Ce, each of 3 parts | 6.2 | 3.13 | Metal2, TopMetal1 | 3.90 | 5.86 |

`make gainplane` holds the back-off rule (each stage in place at least 1.05 and the amplifier at least 1.02 where Sdd21 is above 0 dB, mu above 1 everywhere, 1 to 300 GHz, both modes) at the six process cases with none, once and twice each estimate in series with its part, Cbc moved 15% either way at the locked corners and the drawn cross coupling moved 20% either way at the two crossings. On the committed design it holds up to three times each estimate, and the budget above is half of that, so a branch drawn up to its budget is still covered twice (build/gainplane_run.log). Its least figures are 1.045 for the amplifier where it has gain (fast_cold, Cbc 15% high, 77.5 GHz, no inductance) and 1.061 for a stage in place (stage 1 at cap_wcs_hbt_bcs with twice the estimates, 298.5 GHz). Stage 1 in place needs a collector trap for that (doc/notes.md, Neutralization against its drawn branches).

`make branches` puts twice each estimate in series with its cap_cmim in the extracted stages and writes build/branches/CELL.spice, with the cell's own name and ports. Where several parts join the same two nets (the Ce parts), the extraction does not tell which part is which instance, so every instance takes the largest estimate on its net pair. A missing or unreadable file, a capacitor without a branch, or a net pair whose count of capacitors and branches differ stops the build. `signoff/towlna_crossed.toml` simulates the amplifier with these stages and runs the stability bench at the four locked corners and the six crossings, and 20 fixed-seed mismatch samples at cap_wcs_hbt_bcs, so a drawing with long branches fails CI.

| Figure (stability bench, twice the estimates) | Limit | Least | Where |
|---|---|---|---|
| least mu, 1 to 300 GHz, both modes, amplifier and each stage in place | above 1 | 1.0185 | cap_bcs_hbt_wcs, at 1 GHz |
| the same, 20 mismatch samples at cap_wcs_hbt_bcs | above 1 | 1.0224 | sample 16, at 1 GHz |
| amplifier's least differential mu where Sdd21 is above 0 dB | at least 1.02 | 1.0468 | ff_res_wcs |
| the same, 20 mismatch samples at cap_wcs_hbt_bcs | at least 1.02 | 1.0443 | sample 18, at 139.5 GHz |
| stage 1 in place, least differential and common-mode mu | at least 1.05 | 1.0639, 1.3463 | cap_wcs_hbt_bcs, ff_res_wcs |
| stage 2 in place, the same | at least 1.05 | 1.0825, 1.1963 | every corner at 1 GHz, cap_wcs_hbt_bcs |
| stage 1 and stage 2 in place, differential, 20 mismatch samples at cap_wcs_hbt_bcs | at least 1.05 | 1.0615, 1.0777 | samples 7 and 3 |

The amplifier's least mu where it has gain at each corner: tt 1.103, slow_hot 1.199, slow_cold 1.153, fast_cold 1.050, cap_wcs_hbt_bcs 1.062, cap_bcs_hbt_wcs 1.207, ss_high_cold 1.047, ff_low_hot 1.209, ss_res_bcs 1.155 and ff_res_wcs 1.047. These come from `signoff run signoff/towlna_crossed.toml` on the committed design (SIGNOFF PASS, 5 minutes on 8 cores).

The estimate follows each Cn part to its nearest devices only. With one part a side at the outer pairs, the devices of the other pairs reach it over up to 23 um of the pair buses, which the extraction merges into one node a half, so no check above sees that path. A review run that put each device on its own bus node, with twice a straight-bar estimate of the bus, took the amplifier at cap_wcs_hbt_bcs to a mu of 0.921 at 136.5 GHz (doc/design_review.rst, E1). It is open as cn-bus in signoff/pending.

`make branches-review` runs the review's case once, outside CI: 26 pH in series with each Cn and 13 pH with each Ce part, the stability bench at cap_wcs_hbt_bcs (build/branches_review). The first drawing, with each Cn away from the devices and reaching all of them over the buses, gave an amplifier mu of 0.052 at 140 GHz there. The present drawing gives 1.063 where the amplifier has gain (75.5 GHz) and 1.0227 over the whole sweep (at 1 GHz), with stage 1 and stage 2 in place at 1.053 and 1.055 near 300 GHz.

## Ports

| Pin | Direction | Level | Description |
|---|---|---|---|
| rfin_p, rfin_n | input | AC-coupled, 0 V outside | 100 ohm differential RF input |
| rfout_p, rfout_n | output | AC-coupled, 0 V outside | 100 ohm differential RF output, detector attached |
| vdd | supply | 1.08 to 1.32 V | the only supply |
| vss | ground | 0 V | |
| iref | input | 100 uA into the pin, near 0.5 V | bias reference |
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
| `make layout` | build/gds/lna_stage1.gds and lna_stage2.gds with each one's branch estimates (CELL.branches.json) and their pictures in doc/plots/; fails on a branch over its budget in design/branch_budget.toml |
| `make tables` | fT, fmax and NFmin of npn13G2 and gm/ID of sg13_lv against current density, into build/tables/ and doc/plots/tables.png |
| `make gainplane` | the gain-plane embedding of both pairs on their extraction (build/extracted, from `signoff extract signoff/towlna_core.toml lna_stage1 lna_stage2`) with the branch estimates of `make layout`, the back-off rule with twice each estimate, design/branch_budget.toml and doc/plots/gainplane.png; fails where the rule is not met |
| `make crossed` | each block's shortest bench at the crossings of design/crossed.toml, with the table in build/crossed/table.md |
| `make branches` | the extracted stages with twice each branch's estimated series inductance, into build/branches/ for signoff/towlna_crossed.toml |
| `make branches-review` | 26 pH on each Cn and 13 pH on each Ce part, and the stability bench at cap_wcs_hbt_bcs on them, into build/branches_review/ |

The Makefile builds a venv in build/venv with numpy, scipy, scikit-rf, matplotlib, gdstk and pytest from the package registry. A whole `.ci/run` on a fresh clone beside the project took 54 minutes on 8 cores (commit 595bb1d, exit 0, every configuration SIGNOFF PASS), over the 30 minutes we aim at. Most of it is the spec check of signoff/towlna.toml (45 minutes), set by the four testmode runs in parallel, whose 24 ns tone window at 0.2 ps steps cannot be shorter yet (doc/design_review.rst, T1, T2 and D6). Its faults take 4 minutes, signoff/towlna_crossed.toml 4 minutes, and the layout, its DRC, LVS and extraction under a minute.
