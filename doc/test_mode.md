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

The stage currents are computed against REF, not against the nominal resistor value: I = (SENSE - REF) / REF x Ishift x Rref / Rdeg, where Ishift, Rref and Rdeg are design values. The shift current and the tail currents both come from iref, and the sense and the reference resistors are of one kind, so the sheet resistance, the temperature and iref cancel. A plain (SENSE - REF) / 25 mV would carry the resistor corner (about 7%) into the reading.

## Current senses

Each stage's sense is the mean drop across its two tail degeneration resistors, about 25 mV at full current, taken through two equal 10 kohm resistors. On its own this sits at the buffer's lower limit (20 mV), so a dead stage at 0 V could read like a good one through a few mV of buffer offset, and half current would fall outside the range. In test mode the mux therefore injects a matched current into each sense node and into a 5 kohm reference resistor of the same kind, which lifts all three by about 0.2 V. The REF state reads the lifted reference, and the tester subtracts it from each sense reading. The shift, its spread with the resistor corner and the buffer offset then cancel, and zero, half and full current read as about 0, 12.5 and 25 mV.

The subtraction cancels only what the two paths share. The mismatch between the sense and reference shift paths leaves 0.2 V times their relative error in each reading, so one shift source is steered by the mux to the node being read, and the resistors are wide. The sense rows run in the fixed-seed mismatch run as well.
