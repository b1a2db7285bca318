* match_inter: stage 1 collector load, coupling and stage 2 base feed
* element values from python -m towlna.design.matching

.subckt match_inter cp cn bp bn vdd vss

* collector shunt inductor, coupled halves of 50.7 pH (76.0 pH a side in differential mode)
LCP cp xcp 50.7p
RCP xcp ctap 3.90
RCN ctap xcn 3.90
LCN xcn cn 50.7p
KC LCP LCN 0.5

* collector feed and common-mode damping, 3 ohm (9 mV at 3 mA)
XRCT ctap vdd vss rppd w=66u l=0.5u

* interstage coupling, series element of the match (14.7 fF)
XCP cp bp cap_cmim w=3.08u l=3.08u
XCN cn bn cap_cmim w=3.08u l=3.08u

* stage 2 base shunt inductor, coupled halves of 59.1 pH (88.6 pH a side)
LBP bp xbp 59.1p
RBP xbp btap 4.55
RBN btap xbn 4.55
LBN xbn bn 59.1p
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
