# towlna datasheet

towlna amplifies a 122.5 GHz differential signal between 100 ohm ports, with a square-law detector on its output and a test path to one DC pin that a sequencer steps on the tester's clock. Every figure below names the run that made it and its source: the extracted layout (both amplifier stages from their Magic extraction, capacitance only, and every other block from its schematic, which is what `signoff run` judges), the schematic, or the Verilog-A model.

## Figures of the specification

| Row of the specification | Limit | tt | slow_hot | slow_cold | fast_cold | Source | Bench |
|---|---|---|---|---|---|---|---|
| differential gain Sdd21 at 122.5 GHz (dB) | at least 10 | 18.18 | 10.71 | 14.18 | 25.80 | extracted | sparam |
| worst Sdd11, 121.5 to 123.5 GHz (dB) | at most -7 | -17.18 | -20.86 | -19.81 | -12.60 | extracted | sparam |
| NF at 122.5 GHz, .noise estimate (dB) | at most 9 | 6.22 | 8.09 | 6.75 | 5.08 | extracted | noise |
| NF at typical (dB) | stretch, at most 7 | 6.22 | | | | extracted | noise |
| least mu, 1 to 300 GHz, both modes, amplifier and each stage in place | above 1 | 1.0204 | 1.0185 | 1.0187 | 1.0227 | extracted | stability |
| least mu over 20 fixed-seed mismatch samples at 1.08 V, ss, 70 C | above 1 | | 1.0182 | | | extracted | stability |
| least mu of lna_stage1 between its shunt inductors (50 ohm a side), 1 to 300 GHz, both modes | above 1 | 1.0926 | 1.0934 | 1.0934 | 1.0616 | extracted | stage1 (towlna_core) |
| least mu of lna_stage2 between its shunt inductors (50 ohm a side), the same | above 1 | 1.0607 | 1.0747 | 1.0686 | 1.0492 | extracted | stage2 (towlna_core) |
| buffered detector step, -30 dBm against no tone (mV) | at least 10 | 160.6 | 21.6 | 72.6 | 509.1 | extracted | testmode |
| supply power in normal operation (mW) | at most 24 at tt | 11.11 | | | | extracted | power |
| tone gain in transient, -40 dBm (dB) | at least 10 | 18.12 | 10.65 | 14.12 | 25.68 | extracted | tran |
| buffer phase margin with the pin load (deg) | at least 45 | 63.7 | 67.7 | 68.3 | 59.4 | schematic (testbuf) | buffer |
| model's Sdd21 against the transistors' at 122.5 GHz (dB) | at most 1 | 0.0083 | 0.0074 | 0.0076 | 0.0096 | model against extracted | model |
| input P1dB (dBm) | stretch, at least -25 | -22.07 | -16.66 | -18.90 | -28.18 | model | model |
| sequencer testbench failures | 0 | 0 | | | | RTL, Icarus | sequencer |
| sequencer outputs unknown after reset | 0 | 0 | | | | RTL, Icarus | sequencer |
| worst setup or hold slack, slow library, 5% derate (ns) | at least 0 | 0.372 | | | | routed netlist, OpenROAD | flow |
| worst setup or hold slack, fast library, 5% derate (ns) | at least 0 | 0.125 | | | | routed netlist, OpenROAD | flow |
| violations after detailed routing | 0 | 0 | | | | routed layout, OpenROAD | flow |
| DRC errors of lna_stage1 and lna_stage2 | 0 | 0, 0 | | | | layout, KLayout | towlna_core drc |
| LVS of lna_stage1 and lna_stage2 | match | match | | | | layout, Netgen | towlna_core lvs |

"Extracted" means both amplifier stages from their extraction and every other block from its schematic. The stage rows and the layout rows come from `signoff run signoff/towlna_core.toml`. A stage's rows are read between its shunt inductors, which also carry its bias. The bare pair with its Cn and Ce is not unconditionally stable, and relies on its networks for that. The buffer row reads testbuf alone, which is not drawn.

Every figure in this table comes from the `signoff run` of CI on commit 60f52fc (signoff/towlna.toml and signoff/towlna_core.toml), which is what sign-off judges at each locked corner, with both stages extracted and every other block from its schematic.

## Gain and match

![Sdd21 and Sdd11 against frequency at each corner](plots/sparam.png)

From the sparam bench at each corner in the CI run of commit 60f52fc (extracted layout), drawn from its raw files by towlna.design.plots. The gain peaks between 117.5 GHz (slow_hot, slow_cold) and 119 GHz (fast_cold), about 4 GHz below the carrier, so every corner gives about 0.5 dB less at 122.5 GHz than at its peak. The matching model tunes the networks at 122.5 GHz, so something it leaves out pulls them low (doc/notes.md). The previous design's peak sat 1 to 5 GHz low in the same way.

## Noise

![NF against frequency at each corner](plots/noise.png)

From the noise bench at each corner in the CI run of commit 60f52fc (extracted layout), drawn by towlna.design.plots. ngspice's .noise gives the noise figure of the linearised circuit, so this is an estimate. The least noise figure sits between 127 and 135 GHz, above the carrier.

## Model

models/towlna.va is one Verilog-A module that joins six blocks, each given by its Y-parameters at 122.5 GHz: match_in, lna_stage1, match_inter, lna_stage2, match_out and the detector's input. Each block is a pi of a conductance with a capacitance or an inductance on each branch and a forward source, so that every block is loaded by the next as in the circuit. The forward current of each stage saturates by a tanh law, and each stage makes two correlated white noise currents at its ports. The model bench runs every block alone at the corner with its own bias feeds (extracted stages), fits the saturation current of each stage from one stepped-tone transient of both stages, composes the model in ngspice through OSDI, and compares it with the whole amplifier's Sdd21 from the same netlist.

![model against transistors](plots/model.png)

From the model bench at each corner in the CI run of commit 60f52fc (extracted stages), drawn by towlna.design.plots. Left: Sdd21 at 122.5 GHz of the model and of the transistors. Middle: the model's gain against available input power. Right: each stage's forward current over its linear value against its linear forward current, from the stepped-tone transient (markers, circles for stage 1 and triangles for stage 2) and from the fitted tanh law (lines).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Sdd21 at 122.5 GHz, model / transistors (dB) | 18.176 / 18.184 | 10.698 / 10.705 | 14.170 / 14.177 | 25.790 / 25.799 |
| Sdd11 at 122.5 GHz, model / transistors (dB) | -18.35 / -18.34 | -22.75 / -22.74 | -21.58 / -21.57 | -12.73 / -12.72 |
| NF at 122.5 GHz, model / transistors (dB) | 6.224 / 6.222 | 8.091 / 8.089 | 6.756 / 6.753 | 5.056 / 5.082 |
| input P1dB, model (dBm) | -22.07 | -16.66 | -18.90 | -28.18 |
| saturation current, stage 1 / stage 2 (mA) | 2.48 / 4.21 | 2.48 / 4.24 | 2.58 / 4.40 | 2.48 / 4.19 |

From the model bench at each corner in the CI run of commit 60f52fc (extracted stages), drawn by towlna.design.plots. The model's input P1dB misses the stretch row at fast_cold, where the highest gain drives stage 2 into compression first. Each stage's saturation current is fitted between 100 ohm differential loads, not its own, and only the forward current compresses in the model. One stepped-tone transient of the whole amplifier at tt, run by hand outside the bench on an earlier design, compressed at -21.9 dBm, where the model then gave -22.8 dBm; it was not repeated on this design.

## Test mode

![one wafer-test reading at tt](plots/testmode.png)

The testmode bench at tt, extracted stages. The bench follows the test program of doc/test_mode.md: run and rst_n rise, the first tclk pulse steps to DET, the buffer comes up from OFF, the -30 dBm tone is on for 24 ns, and three more pulses step REF, SENSE1 and SENSE2. tclk, rst_n and run are driven through 1 kohm with 5 ns edges, and towlna_seq runs in Icarus through d_cosim. The picture is drawn by `towlna.design.plots` from the testmode run at tt, here that of the CI run named under the table (`make plots` runs the same bench). When test_sel1 and test_sel0 switch at the edge into REF, test_en dips by 75 mV and overshoots by 32 mV for a few ns, far from its switching threshold (read from the waveform of the run on the previous design, not read again; the coupling path was not traced).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| test_out in OFF (mV) | 0.001 | 0.004 | 0.000 | 0.002 |
| DET without a tone (mV) | 216.4 | 228.3 | 229.3 | 202.6 |
| REF (mV) | 208.4 | 229.3 | 224.2 | 188.6 |
| SENSE1 and SENSE2 minus REF (mV) | 29.1, 29.2 | 29.9, 29.8 | 30.5, 30.4 | 28.0, 28.1 |
| buffered detector step, -30 dBm (mV) | 160.6 | 21.6 | 72.6 | 509.1 |
| the same at the detector output (mV) | 159.9 | 21.3 | 72.7 | 938.6 |
| drift over the last 2 ns of tone (mV) | -12.7 | -0.8 | -3.2 | +41.7 |
| buffer error, DET and REF (mV) | 0.46 | 0.63 | 0.19 | 0.48 |
| select codes that did not arrive | 0 | 0 | 0 | 0 |
| longest step in the tone window (ps) | 0.1911 | 0.1966 | 0.1966 | 0.1966 |

From the testmode bench at each corner in the CI run of commit 60f52fc (the plot at tt, drawn from its raw file), extracted stages. The detector step is test_out in DET over the last 2 ns of the tone window minus test_out just before the tone. At fast_cold the detector output passes the 0.40 V top of the test_out range, so test_out is still moving at the end of the window (the drift is the last 2 ns against the 2 ns before). At tt it now stays just under 0.40 V (about 0.38 V with the tone) and still drifts by 13 mV. At slow_hot, where the step is least, it has settled to under 1 mV. SENSE1 and SENSE2 read 28.0 to 30.5 mV here, above the sense bench's 25.3 to 28.8 mV, because each drawn averaging resistor is four rppd bars in series (doc/test_mode.md, Current senses); at slow_cold they pass the 30 mV top of the window of the sense rows, which judge the sense chain from its schematic only.

## Sequencer

towlna_seq (rtl/towlna_seq.sv) holds the select code (test_en, test_sel1, test_sel0) in three flops with asynchronous clear. The states and codes are in doc/test_mode.md.

| Port | Direction | Description |
|---|---|---|
| tclk | input | tester clock, each rising edge steps one state while run is high |
| rst_n | input | asynchronous clear to OFF, active low |
| run | input | low clears to OFF and gates every output |
| test_en, test_sel1, test_sel0 | output | select code of the test mux, 0 while run is low |

| Figure | Value | Run |
|---|---|---|
| testbench failures, 139 checks | 0 | sequencer bench, Icarus |
| outputs unknown after reset | 0 | sequencer bench, Icarus |
| worst setup slack, slow and fast (ns) | 58.66, 59.33 | flow bench, OpenROAD |
| worst hold slack, slow and fast (ns) | 0.372, 0.125 | flow bench, OpenROAD |
| violations after detailed routing | 0 | flow bench, OpenROAD |

The flow takes towlna_seq through the stock OpenROAD flow for ihp-sg13g2 with a 100 ns tclk, the slow and fast libraries, a 5% derate early and late, and a hold margin of 0.1 ns. Synthesis gives 15 cells, 3 of them flops, on a 120 um square die that the platform's power grid needs.

## Amplifier stages

| | lna_stage1 | lna_stage2 |
|---|---|---|
| pair | 2 x npn13G2 Nx 1 a half, row P N P N | 3 x npn13G2 Nx 1 a half, row P N N P P N |
| current at tt | 3.22 mA | 5.42 mA |
| density | 0.8 mA per Nx unit, NFmin within 0.2 dB of its least | 0.9 mA per Nx unit, held by the sense range |
| pair Cbc at tt, extracted | 3.62 fF | 5.43 fF |
| Cn, cross-coupled, a part at every P and N pair | 2.31 fF a half, 2 parts, each two 1.19 um cap_cmim in series | 3.76 fF a half, 3 parts, each two 1.24 um cap_cmim in series |
| drawn base to opposite collector coupling, a half | 0.70 fF | 1.04 fF |
| Ce, cap_cmim between the emitters, a part at every pair | 24.6 fF in 2 parts of 2.81 um | 97 fF in 2 parts of 4.6 um and 2 of 3.24 um on the axis |
| inductance estimate of a Cn part's and a Ce part's own branch | 12.29 or 13.65 pH, 6.0 pH | 12.29 or 13.65 pH, 6.0 to 6.5 pH |
| drawn size | 27.4 um x 43.3 um | 43.4 um x 44.3 um |

Stage currents from the tran bench at tt with the stages extracted (`signoff sim signoff/towlna.toml tran --corner tt`, commit e62582c). Cn, Ce and the pair Cbc are from `make gainplane` on the extracted stages, which strips Cn and Ce from each extraction and puts them back in Python for its scans, and the branch estimates from `make layout`. Each stack's middle plate adds about 0.6 fF to its own base and to its own collector, on top of the cross coupling in the table.

![U/A plane of both pairs](plots/gainplane.png)

![lna_stage1 layout](plots/lna_stage1.png) ![lna_stage2 layout](plots/lna_stage2.png)

Each stage is drawn by layout/stages.py with the kit's npn13G2 cells in one row, stage 1 as P N P N and stage 2 as P N N P P N, so that the row's mirror maps each half onto the other. Every adjacent P and N pair has a Ce part between its emitters and two Cn parts below the row, one from each device's base stub to the other device's collector leg, so that every device reaches its parts on its own short branch. Each Cn part is two cap_cmim in series on one Metal5 plate, because a part is under the least MIM. The tails sit beside their mirror device below the row. `make layout` writes the GDS, these pictures and the graph of every device's path to its parts and ports.

The matching networks are centre-tapped pairs of coupled inductor halves (k 0.5, Q 15 at 122.5 GHz) with series cap_cmim. Each centre tap is a differential virtual ground and carries an rppd that damps the common mode only: 20 ohm at the base taps, which also feed the base bias from vdd, and 3 ohm and about 5 ohm at the collector taps. A 5 kohm rppd from each RF pad to vss keeps mu clear of 1 at the low end, where the AC-coupled pads are nearly lossless. Stage 2's collector tap has about 5 ohm, more than its bias needs, because with half that stage 2 in place held a common-mode mu of only 1.04 near 245 GHz at cap_wcs_hbt_bcs with twice the drawn inductance. There is no collector trap: with every device on its own short branch, stage 1 in place keeps 1.051 near 300 GHz without one.

## Device tables

![fT, fmax and NFmin of npn13G2 against current density](plots/tables.png)

From `make tables`, npn13G2 with self-heating at Vcb 0.

## Detector and test path

| Figure | tt | slow_hot | slow_cold | fast_cold | Run |
|---|---|---|---|---|---|
| detector step, 45 mV peak at its input (mV) | 24.5 | 18.2 | 28.2 | 29.6 | detector alone, 100 ohm source, 12 ns transient |
| detector quiescent output (V) | 0.216 | 0.230 | 0.233 | 0.200 | same |
| detector input capacitance per side (fF) | 4.49 | 4.81 | 4.84 | 4.11 | detector alone, AC |
| buffer unity-gain frequency (MHz) | 55.3 | 47.7 | 57.2 | 61.8 | buffer bench |
| buffer following error at 20 mV (mV) | 0.22 | 0.36 | 0.35 | 0.12 | buffer bench |
| buffer 1% settling of a 25 mV step (ns) | 11.3 | 10.8 | 12.0 | 11.0 | testbuf alone, 10 pF and 1 Mohm |

The detector is an npn13G2 squaring pair biased class AB, folded by a PMOS mirror into an rppd and cap_cmim low-pass (envelope corner 204 to 255 MHz). A replica device at the pair's bias subtracts one device's quiescent current, which doubles the relative step. The detector rows and the settling row come from block decks run while those blocks were designed, which are not committed; the other rows come from the buffer bench. The buffer draws about 0.5 mA in test mode and under 50 nA when off. lna_bias drew 177 uA at tt before its two tail loops were added, which raised the supply power at tt from 10.10 mW to 10.38 mW (power bench).
