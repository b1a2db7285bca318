towlna sparam: single-ended 4-port S-parameters of the whole amplifier, 100 to 150 GHz
.include circuits/towlna_analog.spice

* supply and reference, 100 uA unless a row sets iref
.param iref=100u
Vdd vdd 0 {vdd}
Vref refsup 0 {vdd}
Iref refsup iref {iref}

* test controls held in normal operation
Vlow low 0 0
Rten low test_en 1k
Rts1 low test_sel1 1k
Rts0 low test_sel0 1k

* test pin load, probe needle and meter
Cpin test_out 0 10p
Rpin test_out 0 1Meg

* 50 ohm ports, 1 and 2 at the input, 3 and 4 at the output
V1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
V2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
V3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
V4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref test_en test_sel1 test_sel0 test_out towlna_analog

.control
set num_threads=1
set filetype=binary
sp lin 101 100e9 150e9
write sparam.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
