# towlna

towlna is a 122.5 GHz differential low-noise amplifier for the short-range radar receiver of a wearable vital-sign monitor, on IHP SG13G2. Two common-emitter npn13G2 pairs are placed on the gain plane with cross-coupled neutralization capacitors and capacitive emitter degeneration, backed off from the stable-gain bound so that each stage, in place with its matching networks, stays unconditionally stable at every locked corner. A square-law detector hangs on the output, and a test mode brings the detector or either stage's current sense to one pin, so that a wafer tester can grade each die with one CW tone and a DC meter.

```
 rfin_p/n -> match_in -> lna_stage1 -> match_inter -> lna_stage2 -> match_out -> rfout_p/n
                            | sense1                      | sense2                |
                            |                             |                      det
                            +--------------+--------------+-----------------------+
                                           |
                                        testmux <- test_en, test_sel1, test_sel0
                                           |
                                        testbuf -> test_out
 iref -> lna_bias -> tails of both stages, det, testmux, testbuf
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), with estimated wire capacitances and MOS junction areas, from `signoff sim signoff/towlna.toml BENCH --corner CORNER`, one bench at one corner, on the circuits as committed. The mismatch figure is the same bench with its 20 fixed-seed samples. CI repeats every run in `signoff run`.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Sdd21 at 122.5 GHz (dB) | at least 10 | 20.81 | 12.96 | 16.44 | 28.25 | sparam |
| worst Sdd11, 121.5 to 123.5 GHz (dB) | at most -7 | -19.87 | -22.45 | -21.64 | -15.42 | sparam |
| NF at 122.5 GHz, from .noise (dB) | at most 9, stretch 7 at tt | 5.56 | 7.43 | 6.14 | 4.44 | noise |
| least mu, 1 to 300 GHz, both modes, amplifier and each stage | above 1 | 1.0204 | 1.0185 | 1.0187 | 1.0227 | stability |
| least mu over 20 mismatch samples | above 1 | | 1.0183 | | | stability |
| tone gain in transient, -40 dBm (dB) | at least 10 | 20.76 | 12.91 | 16.39 | 28.16 | tran |
| AC gain in the same deck (dB) | | 20.81 | 12.96 | 16.44 | 28.25 | tran |
| stage 1 and stage 2 current (mA) | | 3.02, 5.05 | 2.79, 4.64 | 2.66, 4.42 | 3.22, 5.39 | tran |
| least tail Vds (mV) | | 306 | 210 | 160 | 415 | tran |
| buffered detector step, -30 dBm (mV) | at least 10 | 258.5 | 36.0 | 124.0 | 722.6 | testmode |
| stage 1 and stage 2 sense minus REF (mV) | | 25.3, 25.3 | 24.6, 24.5 | 23.8, 23.6 | 25.4, 25.4 | testmode |
| buffer error (mV) | | 0.50 | 0.67 | 0.27 | 0.50 | testmode |
| supply power, normal operation (mW) | at most 24 at tt | 10.10 | | | | power |
| buffer phase margin (deg) | at least 45 | 63.7 | 67.7 | 68.3 | 59.4 | buffer |
| sense at zero, half and full current, stage 1 (mV) | -3 to 3, 10 to 15, 20 to 30 | 0.35, 12.76, 25.17 | 0.36, 13.44, 26.51 | 0.36, 13.61, 26.84 | 0.33, 12.03, 23.73 | sense |
| the same, stage 2 (mV) | the same | 0.21, 12.62, 25.04 | 0.22, 13.30, 26.37 | 0.22, 13.47, 26.71 | 0.20, 11.90, 23.60 | sense |

The sense rows, and their zero-current reading over 20 mismatch samples at tt (-0.39 to 0.77 mV), are the project's own rows. The model, the sequencer with its flow, and the layout are not built yet, so the rows of the model's agreement, the sequencer's benches and its slack, and every extracted figure are open (signoff/pending). At -30 dBm the detector output passes the 0.40 V top of the test_out range at tt (0.47 V) and fast_cold (0.93 V), which doc/notes.md describes. The curves of gain and match against frequency are in doc/datasheet.md.

## Ports

| Pin | Direction | Level | Description |
|---|---|---|---|
| rfin_p, rfin_n | input | AC-coupled, 0 V outside | 100 ohm differential RF input |
| rfout_p, rfout_n | output | AC-coupled, 0 V outside | 100 ohm differential RF output, detector attached |
| vdd | supply | 1.08 to 1.32 V | the only supply |
| vss | ground | 0 V | |
| iref | input | 100 uA into the pin, near 0.5 V | bias reference |
| test_en, test_sel1, test_sel0 | input | CMOS | test-mode controls of `towlna_analog`, driven by the sequencer in `towlna` |
| test_out | output | 0.02 to 0.40 V | buffered test voltage, loaded by 10 pF and 1 Mohm |

The select codes, the states and the test program are in [doc/test_mode.md](doc/test_mode.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the analog top `towlna_analog` |
| benches/ | plain ngspice decks, one a bench |
| towlna/ | the measurement code (network conversion, gain plane, noise figure, compression, tone amplitude, ngspice reader), the bench post scripts and the design runs |
| design/ | the crossed-corner configuration of `make crossed` |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, their ngspice inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review, design notes, test mode and plots |

## Commands

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.10 or newer and `signoff`, the project's sign-off command. Only the last line of `signoff run`, when it reads SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole circuit at the typical corner and prints its figures |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/ |
| `make tables` | fT, fmax and NFmin of npn13G2 and gm/ID of sg13_lv against current density, into build/tables/ and doc/plots/tables.png |
| `make gainplane` | the gain-plane embedding of both pairs, with doc/plots/gainplane.png |
| `make crossed` | the stability bench at the crossed corners, MIM capacitors against HBTs |

The Makefile builds a venv in build/venv with numpy, scipy, scikit-rf, matplotlib and pytest from the package registry.
