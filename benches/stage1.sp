towlna stage1: lna_stage1 alone between its shunt inductors, mu of both modes, 1 to 300 GHz
.include circuits/lna_stage1.spice

* supply and the tail reference that lna_bias gives
Vdd vdd 0 {vdd}
Iib vdd ib 50u

* base shunt inductor, as in match_in: coupled halves, Q 15 at 122.5 GHz, damped centre tap
LBP bp xbp 28.9p
RBP xbp btap 2.23
RBN btap xbn 2.23
LBN xbn bn 28.9p
KB LBP LBN 0.5
XRBT btap vdd vss rppd w=10u l=0.5u

* collector shunt inductor, as in match_inter
LCP cp xcp 33.0p
RCP xcp ctap 2.54
RCN ctap xcn 2.54
LCN xcn cn 33.0p
KC LCP LCN 0.5
XRCT ctap vdd vss rppd w=66u l=0.5u

Vss vss 0 0

* 50 ohm ports, AC-coupled so that the bias holds
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
V2 port2 0 dc 0 ac 1 portnum 2 z0 50
V3 port3 0 dc 0 ac 1 portnum 3 z0 50
V4 port4 0 dc 0 ac 1 portnum 4 z0 50
C1 port1 bp 1n
C2 port2 bn 1n
C3 port3 cp 1n
C4 port4 cn 1n

xdut bp bn cp cn ib isense vdd vss lna_stage1
* the sense node meets only two resistors here
Rsense isense 0 1G

.control
set num_threads=1
set filetype=binary
sp lin 599 1e9 300e9
write stage.raw frequency s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
