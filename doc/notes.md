# Design notes

Each design failure met while building towlna, with its cause and its fix. Figures are from the schematic.

## RF chain

**The bare pair cannot keep mu at 1.05 over the mismatch allowance.** On the pair alone, with Cn and Ce and no networks, mu at 121.5 to 123.5 GHz falls to 0.53 at fast_cold with Cbc 15% low, and to 0.75 (stage 1) and 0.99 (stage 2) with Cbc 15% high. The Cn window of the bare pair is narrower than the kit's area spread. We now apply the back-off rule to each stage in place, with its shunt inductors, damping and bias, and to the whole amplifier, which is what the stability bench measures (`make gainplane`).

**mu at the low end sat a few ppm above 1.** Below about 10 GHz the AC-coupled pads look nearly lossless, so mu of the amplifier tends to 1 from above and the stability row was met by 5 ppm at 1 GHz. A 5 kohm rppd from each RF pad to vss lifts the low end to 1.018 and costs 0.1 dB of gain.

**The gain at slow_hot is 13 dB, not the planned 16.5 dB.** U of the pair at slow_hot is about 6.8 dB against a bound of 12.3 dB, and each stage gives about 9.2 dB once backed off. One step more Cn in either stage buys 0.25 dB and goes unstable at fast_cold. We keep the back-off and accept the smaller margin to the specification's 10 dB, which extraction will eat into.

**The tail sinks cannot be both small and saturated.** At 1.5 to 2.5 mA with 0.16 V of Vds, PSP puts the saturation voltage near 0.2 V, so the plan's Vdsat of 0.10 V at 0.13 V of Vds does not hold. A saturated sink would need several times the width, and its drain capacitance sits on the emitters. The tails run slightly linear at slow_cold, where the stage currents fall to 2.66 mA and 4.42 mA (about 12% low) and the gain is still 16.4 dB (tran bench, slow_cold).

**The crossed corner cap wcs with hbt bcs is not unconditionally stable.** At fast_cold conditions with the MIM capacitors at wcs, mu of the amplifier falls to 0.24 near 141 GHz (`make crossed`), and to -1.02 near 180 GHz with Cbc 15% low (`make gainplane`). Each stage in place stays above 1.06, and with 100 ohm terminations the amplifier is stable, but not for every passive termination. Two tries did not close it:

1. A 500 ohm resistor across each collector pair closed the crossed corner but cost about 3 dB at slow_hot, which takes the gain under the specification's 10 dB after extraction.
2. Both neutralization capacitors 5% smaller (sides 1.80 um and 1.46 um) made the crossed corner stable with nominal Cbc and cost 0.36 dB at slow_hot, but broke the mismatch allowance at fast_cold with Cbc 15% high (amplifier mu -0.07 near 106 GHz).

The Cn/Cbc window is narrower than the crossed shift (up to 26%) plus the 15% allowance. The case stays open and is listed in signoff/pending.

**A 16-port `.sp` run took minutes a point.** Three copies of the chain with twelve ports in one `.sp` analysis did not finish a three-point sweep in 11 minutes, while one four-port copy takes under a second. The stability bench now measures the amplifier with a four-port `.sp` and each stage in place by driving a unit AC current into one base or collector node at a time, which gives the stage's impedance matrix.

**ngspice reports the sense node as singular when it meets only two resistors.** After the sense resistors were widened, the gain-plane core deck, which leaves the sense node open, stopped on a singular matrix. The deck now ties it to ground through 1 Gohm.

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

## Benches

**A measure of an expression failed.** ngspice's `meas ... avg` takes a vector, not an expression of two nodes, and `let` after a second transient cannot see the first run's measures by their plain names. The testmode bench measures each node on its own and reads the first run's levels as `tran1.NAME`.

**`signoff sim` runs the mismatch samples too.** With a row that has samples, `signoff sim BENCH` starts the samples (eight at a time) as well. `make sim` passes `--samples 0`.
