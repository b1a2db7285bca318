towlna stability: mu of the whole amplifier and of each stage in place, 1 to 300 GHz
.include circuits/towlna_analog.spice

* supply
Vdd vdd 0 {vdd}

* whole amplifier, ports 1 to 4 at its pads
Vref refsup 0 {vdd}
Iref0 refsup iref0 100u
Vlow low 0 0
Rten low test_en 1k
Rts1 low test_sel1 1k
Rts0 low test_sel0 1k
Cpin test_out 0 10p
Rpin test_out 0 1Meg
V1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
V2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
V3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
V4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50
xamp rfin_p rfin_n rfout_p rfout_n vdd 0 iref0 test_en test_sel1 test_sel0 test_out towlna_analog

* Each stage is measured in place, in a second copy of the circuit with 50 ohm at its pads. A
* unit AC current is driven into one base or collector node at a time, which gives the impedance
* matrix of each stage with its shunt inductors, damping and bias as they are in the amplifier.
Iref1 refsup ref1 100u
Rcopy_inp copy_rfin_p 0 50
Rcopy_inn copy_rfin_n 0 50
Rcopy_outp copy_rfout_p 0 50
Rcopy_outn copy_rfout_n 0 50
xbias1 ref1 copy_ib1 copy_ib2 copy_ibdet copy_ibbuf copy_ibmux vdd 0 lna_bias
xmatch_in1 copy_rfin_p copy_rfin_n copy_b1p copy_b1n vdd 0 match_in
xstage1 copy_b1p copy_b1n copy_c1p copy_c1n copy_ib1 copy_sense1 vdd 0 lna_stage1
xmatch_inter1 copy_c1p copy_c1n copy_b2p copy_b2n vdd 0 match_inter
xstage2 copy_b2p copy_b2n copy_c2p copy_c2n copy_ib2 copy_sense2 vdd 0 lna_stage2
xmatch_out1 copy_c2p copy_c2n copy_rfout_p copy_rfout_n vdd 0 match_out
xdet1 copy_rfout_p copy_rfout_n copy_det copy_ibdet vdd 0 det
xmux1 copy_det copy_sense1 copy_sense2 low low low copy_mux copy_ibmux vdd 0 testmux
xbuf1 copy_mux copy_test_out low copy_ibbuf vdd 0 testbuf
Rcopy_pin copy_test_out 0 1Meg
Idrive1 0 copy_b1p dc 0 ac 0
Idrive2 0 copy_b1n dc 0 ac 0
Idrive3 0 copy_c1p dc 0 ac 0
Idrive4 0 copy_c1n dc 0 ac 0
Idrive5 0 copy_b2p dc 0 ac 0
Idrive6 0 copy_b2n dc 0 ac 0
Idrive7 0 copy_c2p dc 0 ac 0
Idrive8 0 copy_c2n dc 0 ac 0

.control
set num_threads=1
set filetype=binary

* whole amplifier, on a linear grid because .sp on a log grid stops short of 300 GHz
sp lin 599 1e9 300e9
write stability.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* stages in place, one node driven at a time
set appendwrite
alter @idrive1[acmag] = 1
ac lin 599 1e9 300e9
write drive.raw frequency v(copy_b1p) v(copy_b1n) v(copy_c1p) v(copy_c1n) v(copy_b2p) v(copy_b2n) v(copy_c2p) v(copy_c2n)
alter @idrive1[acmag] = 0
alter @idrive2[acmag] = 1
ac lin 599 1e9 300e9
write drive.raw frequency v(copy_b1p) v(copy_b1n) v(copy_c1p) v(copy_c1n) v(copy_b2p) v(copy_b2n) v(copy_c2p) v(copy_c2n)
alter @idrive2[acmag] = 0
alter @idrive3[acmag] = 1
ac lin 599 1e9 300e9
write drive.raw frequency v(copy_b1p) v(copy_b1n) v(copy_c1p) v(copy_c1n) v(copy_b2p) v(copy_b2n) v(copy_c2p) v(copy_c2n)
alter @idrive3[acmag] = 0
alter @idrive4[acmag] = 1
ac lin 599 1e9 300e9
write drive.raw frequency v(copy_b1p) v(copy_b1n) v(copy_c1p) v(copy_c1n) v(copy_b2p) v(copy_b2n) v(copy_c2p) v(copy_c2n)
alter @idrive4[acmag] = 0
alter @idrive5[acmag] = 1
ac lin 599 1e9 300e9
write drive.raw frequency v(copy_b1p) v(copy_b1n) v(copy_c1p) v(copy_c1n) v(copy_b2p) v(copy_b2n) v(copy_c2p) v(copy_c2n)
alter @idrive5[acmag] = 0
alter @idrive6[acmag] = 1
ac lin 599 1e9 300e9
write drive.raw frequency v(copy_b1p) v(copy_b1n) v(copy_c1p) v(copy_c1n) v(copy_b2p) v(copy_b2n) v(copy_c2p) v(copy_c2n)
alter @idrive6[acmag] = 0
alter @idrive7[acmag] = 1
ac lin 599 1e9 300e9
write drive.raw frequency v(copy_b1p) v(copy_b1n) v(copy_c1p) v(copy_c1n) v(copy_b2p) v(copy_b2n) v(copy_c2p) v(copy_c2n)
alter @idrive7[acmag] = 0
alter @idrive8[acmag] = 1
ac lin 599 1e9 300e9
write drive.raw frequency v(copy_b1p) v(copy_b1n) v(copy_c1p) v(copy_c1n) v(copy_b2p) v(copy_b2n) v(copy_c2p) v(copy_c2n)
alter @idrive8[acmag] = 0
.endc
.end
