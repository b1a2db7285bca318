# Test mode

A wafer tester grades each die with one CW tone at 122.5 GHz and a DC meter on test_out. The sequencer (towlna_seq) steps the analog test mux through its states, one state for each tester clock pulse, and the meter reads each state while the clock is stopped.

## States and select codes

| State | test_en | test_sel1, test_sel0 | test_out shows |
|---|---|---|---|
| OFF | 0 | 00 | pulled low, mux and buffer off |
| DET | 1 | 00 | detector output |
| REF | 1 | 11 | shifted ground |
| SENSE1 | 1 | 01 | stage 1 current sense, shifted |
| SENSE2 | 1 | 10 | stage 2 current sense, shifted |

The order is OFF, DET, REF, SENSE1, SENSE2. SENSE2 is held: further clock pulses leave it in SENSE2. Both rst_n low and run low clear the sequencer to OFF asynchronously, and run also gates every output, so a floating or low run gives normal operation whatever the flops hold after power-up. run is used in the next-state logic and never gates the clock, because a clock gate would make an edge when run rises while tclk is held high. The state register holds (test_en, test_sel1, test_sel0) directly, since these three bits already code all five states.

## Tester clock

tclk is a static-capable step input, from DC to 10 MHz, with edges of at most 10 ns. Each rising edge advances one state, and the tester stops the clock (held low or high) for as long as its meter integrates. tclk, rst_n and run are pulled down on chip, and tclk enters through a Schmitt trigger, so that a slow or noisy edge counts once and a floating pin draws no shoot-through current. We specify it this way because a free-running 10 MHz clock would leave each state for 100 ns, far shorter than a DC meter reads, and the meter would average several states.

A test program reads:

1. rst_n low, then high, run high: OFF, test_out near 0 V.
2. One pulse: DET with the tone off, then with the tone on. The step must be at least 10 mV (the specification's test-mode row).
3. One pulse: REF. This reading is the shift plus the buffer offset.
4. One pulse: SENSE1.
5. One pulse: SENSE2.

The stage currents are computed from SENSE1, SENSE2 and REF as the next sections show. The tester forces iref at 100 uA, the middle of the 95 to 105 uA that the design allows a host.

## Current senses

Each stage's sense is the mean drop across its two tail degeneration resistors, about 27 mV at full current (1.6 mA a half in stage 1, 2.7 mA in stage 2), taken through two equal 10 kohm resistors. On its own this sits at the buffer's lower limit (20 mV), so a dead stage at 0 V could read like a good one through a few mV of buffer offset, and half current would fall outside the range. In test mode the mux therefore injects a matched current into each sense node and into a 5 kohm reference resistor of the same rppd kind, which lifts all three by about 0.2 V. The REF state reads the lifted reference, and the tester subtracts it from each sense reading. On the schematic the shift, its spread with the resistor corner and the buffer offset then cancel, and zero, half and full current read as about 0, 13.5 and 27 mV. On a die the shift cancels only in part: each drawn averaging resistor is four rppd bars in series (layout/stages.py), with eight ends against the two of each reference bar, so the shift through its six further ends stays in the reading, and every sense reading on a die sits higher than on the schematic.

The subtraction cancels only what the two paths share. The mismatch between the sense and reference shift paths leaves 0.2 V times their relative error in each reading, so one shift source is steered by the mux to the node being read, and the resistors are wide. The sense rows run in the fixed-seed mismatch run as well.

## Reading the stage currents

The shift current flows through both averaging resistors and then splits between the two degeneration resistors, so for each stage

SENSE - REF = Rdeg x (Ihalf + Ishift / 2)

where Ihalf is the mean tail current of one half and the stage current is 2 Ihalf. REF is Ishift x Rref, so it tells the tester the sheet resistance of this die, but only of the resistor body. Every rppd also has an end resistance of about 2.9 ohm per end (35 ohm um over the width), which follows neither the sheet corner nor the body's temperature coefficient, and whose own coefficient is about -950 ppm/K. That is 35% of a degeneration resistor (12 or 20 um wide, 0.5 um long) but only 0.35% of the reference, so a plain ratio of SENSE - REF to REF leaves -4% at slow_hot and +5% at fast_cold. The tester therefore splits each resistor into body and ends and takes the die temperature T (the chuck's, in C) for the ends:

1. e = 1 - 0.000946 x (T - 27)
2. s = (REF / Ishift - Eref x e) / Bref
3. Rdeg = Bdeg x s + Edeg x e
4. Ihalf = (SENSE - REF) / Rdeg - Ishift / 2

The constants are below, body and ends at 27 C on the typical rppd. They were read from one ngspice run of single rppd parts at the typical, wcs and bcs corners and at 0, 27 and 70 C, which gave the same end resistance at every corner to 0.01 ohm. Ishift is the REF level at tt over Rref at 27 C, which also takes in the mux's systematic shift error and the buffer offset there.

| Constant | Meaning | Value |
|---|---|---|
| Ishift | shift current | 41.7 uA |
| Bref, Eref | reference resistor (two 2 um by 77 um rppd in parallel), body and ends | 4975 ohm, 17.5 ohm |
| Bdeg, Edeg | stage 1 degeneration resistor (12 um by 0.5 um), body and ends | 10.82 ohm, 5.84 ohm |
| Bdeg, Edeg | stage 2 degeneration resistor (20 um by 0.5 um), body and ends | 6.50 ohm, 3.50 ohm |

The residual error below compares Ihalf from these steps with the current that the sense bench forces (0.8 and 1.6 mA in stage 1, 1.35 and 2.7 mA in stage 2). Each column comes from `signoff sim signoff/towlna.toml sense --corner CORNER --samples 0` on the schematic of the sense chain (the degeneration resistors are the bench's copies), with T the corner's temperature. The last row is the plain ratio, Ihalf = (SENSE - REF) / REF x Ishift x (Bref + Eref) / (Bdeg + Edeg), on the same runs.

| Reading | tt (27 C) | slow_hot (70 C) | fast_cold (0 C) |
|---|---|---|---|
| stage 1, half current | -0.73% | -0.53% | -1.17% |
| stage 1, full current | -0.73% | -0.54% | -1.18% |
| stage 2, half current | -0.74% | -0.54% | -1.18% |
| stage 2, full current | -0.74% | -0.56% | -1.18% |
| plain ratio, stage 1 full current | +0.55% | -3.75% | +4.75% |

At slow_cold the same steps give +0.07%. These residuals are those of the schematic sense chain, whose averaging resistors are single bars. The steps leave out the six further ends of each drawn averaging resistor, so on a die they read each stage current high. These runs have no mismatch, and the sense row at zero current is judged over 20 samples at tt.
