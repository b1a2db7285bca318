* towlna analog top: RF chain, detector, test path and bias

.subckt towlna_analog rfin_p rfin_n rfout_p rfout_n vdd vss iref test_en test_sel1 test_sel0 test_out

* bias
xbias iref ib1 ib2 ibdet ibbuf ibmux vdd vss lna_bias

* RF chain
xmatch_in rfin_p rfin_n b1p b1n vdd vss match_in
xstage1 b1p b1n c1p c1n ib1 sense1 vdd vss lna_stage1
xmatch_inter c1p c1n b2p b2n vdd vss match_inter
xstage2 b2p b2n c2p c2n ib2 sense2 vdd vss lna_stage2
xmatch_out c2p c2n rfout_p rfout_n vdd vss match_out

* detector on the output pads
xdet rfout_p rfout_n det_out ibdet vdd vss det

* test path
xmux det_out sense1 sense2 test_en test_sel1 test_sel0 mux_out ibmux vdd vss testmux
xbuf mux_out test_out test_en ibbuf vdd vss testbuf

.ends towlna_analog
