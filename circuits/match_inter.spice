* match_inter: stage 1 collector load, coupling and stage 2 base feed
* element values from python -m towlna.design.matching, on the extracted stages

.subckt match_inter cp cn bp bn vdd vss

* collector shunt inductor, coupled halves of 36.8 pH (55.2 pH a side in differential mode)
LCP cp xcp 36.8p
RCP xcp ctap 2.83
RCN ctap xcn 2.83
LCN xcn cn 36.8p
KC LCP LCN 0.5

* collector feed and common-mode damping, 3 ohm (9 mV at 3 mA)
XRCT ctap vdd vss rppd w=66u l=0.5u

* interstage coupling, series element of the match (16.7 fF)
XCP cp bp cap_cmim w=3.28u l=3.28u
XCN cn bn cap_cmim w=3.28u l=3.28u

* stage 2 base shunt inductor, coupled halves of 38.2 pH (57.3 pH a side)
LBP bp xbp 38.2p
RBP xbp btap 2.94
RBN btap xbn 2.94
LBN xbn bn 38.2p
KB LBP LBN 0.5

* base feed and common-mode damping, 20 ohm
XRBT btap vdd vss rppd w=10u l=0.5u

* supply decoupling beside both taps, on the far side of the damping
XCD vdd vss cap_cmim w=25.77u l=25.77u

* wire estimates
* inductor ends to the collector and base straps, about 20 um each
cw_cp cp vss 3f
cw_cn cn vss 3f
cw_bp bp vss 3f
cw_bn bn vss 3f

.ends match_inter
