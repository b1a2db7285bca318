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

* Each stage is measured in place: a second and a third copy of the RF chain, with 50 ohm at the
* pads and ports tapped through DC blocks onto the stage's bases and collectors. The shunt
* inductors, their damping and the bias stay as in the amplifier.

* stage 1 in place, ports 5 to 8
Iref1 refsup iref1 100u
xbias1 iref1 s1_ib1 s1_ib2 s1_ibdet s1_ibbuf s1_ibmux vdd 0 lna_bias
Rs1_inp s1_rfin_p 0 50
Rs1_inn s1_rfin_n 0 50
xs1_min s1_rfin_p s1_rfin_n s1_b1p s1_b1n vdd 0 match_in
xs1_st1 s1_b1p s1_b1n s1_c1p s1_c1n s1_ib1 s1_sense1 vdd 0 lna_stage1
xs1_mid s1_c1p s1_c1n s1_b2p s1_b2n vdd 0 match_inter
xs1_st2 s1_b2p s1_b2n s1_c2p s1_c2n s1_ib2 s1_sense2 vdd 0 lna_stage2
xs1_mout s1_c2p s1_c2n s1_rfout_p s1_rfout_n vdd 0 match_out
xs1_det s1_rfout_p s1_rfout_n s1_det s1_ibdet vdd 0 det
Rs1_outp s1_rfout_p 0 50
Rs1_outn s1_rfout_n 0 50
Cs1_5 s1_b1p p5 10n
Cs1_6 s1_b1n p6 10n
Cs1_7 s1_c1p p7 10n
Cs1_8 s1_c1n p8 10n
V5 p5 0 dc 0 ac 1 portnum 5 z0 50
V6 p6 0 dc 0 ac 1 portnum 6 z0 50
V7 p7 0 dc 0 ac 1 portnum 7 z0 50
V8 p8 0 dc 0 ac 1 portnum 8 z0 50

* stage 2 in place, ports 9 to 12
Iref2 refsup iref2 100u
xbias2 iref2 s2_ib1 s2_ib2 s2_ibdet s2_ibbuf s2_ibmux vdd 0 lna_bias
Rs2_inp s2_rfin_p 0 50
Rs2_inn s2_rfin_n 0 50
xs2_min s2_rfin_p s2_rfin_n s2_b1p s2_b1n vdd 0 match_in
xs2_st1 s2_b1p s2_b1n s2_c1p s2_c1n s2_ib1 s2_sense1 vdd 0 lna_stage1
xs2_mid s2_c1p s2_c1n s2_b2p s2_b2n vdd 0 match_inter
xs2_st2 s2_b2p s2_b2n s2_c2p s2_c2n s2_ib2 s2_sense2 vdd 0 lna_stage2
xs2_mout s2_c2p s2_c2n s2_rfout_p s2_rfout_n vdd 0 match_out
xs2_det s2_rfout_p s2_rfout_n s2_det s2_ibdet vdd 0 det
Rs2_outp s2_rfout_p 0 50
Rs2_outn s2_rfout_n 0 50
Cs2_9 s2_b2p p9 10n
Cs2_10 s2_b2n p10 10n
Cs2_11 s2_c2p p11 10n
Cs2_12 s2_c2n p12 10n
V9 p9 0 dc 0 ac 1 portnum 9 z0 50
V10 p10 0 dc 0 ac 1 portnum 10 z0 50
V11 p11 0 dc 0 ac 1 portnum 11 z0 50
V12 p12 0 dc 0 ac 1 portnum 12 z0 50

.control
set num_threads=1
set filetype=binary
sp dec 60 1e9 300e9
write stability.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 s_5_5 s_5_6 s_5_7 s_5_8 s_6_5 s_6_6 s_6_7 s_6_8 s_7_5 s_7_6 s_7_7 s_7_8 s_8_5 s_8_6 s_8_7 s_8_8 s_9_9 s_9_10 s_9_11 s_9_12 s_10_9 s_10_10 s_10_11 s_10_12 s_11_9 s_11_10 s_11_11 s_11_12 s_12_9 s_12_10 s_12_11 s_12_12
.endc
.end
