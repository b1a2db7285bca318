* towlna top: analog IP with its test sequencer

.subckt towlna rfin_p rfin_n rfout_p rfout_n vdd vss iref tclk rst_n run test_out

xanalog rfin_p rfin_n rfout_p rfout_n vdd vss iref test_en test_sel1 test_sel0 test_out towlna_analog

* test pins
xtclk tclk tclk_in vdd vss testin
xrst rst_n rst_in vdd vss testin
xrun run run_in vdd vss testin

* sequencer
* towlna_seq runs in Icarus through d_cosim. The bench defines the model towlna_seq_cosim,
* since the path of the compiled image belongs to the build, not to the circuit.
aseqin [tclk_in rst_in run_in] [tclk_d rst_d run_d] towlna_seq_pins
aseq [tclk_d rst_d run_d] [en_d sel1_d sel0_d] towlna_seq_cosim
aseqout [en_d sel1_d sel0_d] [en_cell sel1_cell sel0_cell] towlna_seq_selects

* select drivers
xdrven en_cell test_en vdd vss testdrv
xdrvsel1 sel1_cell test_sel1 vdd vss testdrv
xdrvsel0 sel0_cell test_sel0 vdd vss testdrv

* bridges
* One threshold at mid-supply, with no unknown band between in_low and in_high, because an
* unknown level on tclk would reach the flops as two rising edges (0 to x, x to 1). The
* Schmitt trigger ahead of the bridge already gives a clean edge.
* The delays are set, because XSPICE bridges default to 1 ns. They stand for an input buffer
* and a standard-cell output (tens of ps), far below the tester's 5 ns edges and the 400 ns
* start-up of the buffer, so no reading depends on them.
* The dac_bridge levels are taken from ground, which must be vss.
.model towlna_seq_pins adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model towlna_seq_selects dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.ends towlna
