Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification, the plan and the kit's model files and working concrete cases by hand. A second reading of the plan added cases R9 to R11. Each finding below is a fault that was shown with a failing case. The last column names the bench, run or test that covers it in this project.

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
     - sequencer bench (not built yet, listed in signoff/pending)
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
     - sequencer bench (not built yet, listed in signoff/pending)
   * - R11
     - Cn (MIM) and Cbc (junction) come from unrelated process steps, but every corner moves them together. A die with Cn 10% high and Cbc 10% low raises Cn/Cbc by 22% and lies outside every run.
     - high
     - ``make gainplane`` also runs the crossed corners (cap wcs with hbt bcs, cap bcs with hbt wcs), each with Cbc moved by plus and minus 15%, and Cn and Ce keep mu above 1 there.
     - ``make gainplane`` crossed cases; ``make crossed`` stability sweep (recorded in doc/notes.md)
