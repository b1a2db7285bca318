* match_inter: stage 1 collector load, coupling and stage 2 base feed
* element values from python -m towlna.design.matching, on the extracted stages

.subckt match_inter cp cn bp bn vdd vss

* collector shunt inductor, coupled halves of 27.8 pH (41.7 pH a side in differential mode)
LCP cp xcp 27.8p
RCP xcp ctap 2.14
RCN ctap xcn 2.14
LCN xcn cn 27.8p
KC LCP LCN 0.5

* collector feed and common-mode damping, 3 ohm (10 mV at 3.2 mA)
XRCT ctap vdd vss rppd w=66u l=0.5u

* No collector trap. With every device of stage 1 on its own short Cn branch, stage 1 in place
* holds the back-off rule near 300 GHz without one (make gainplane), so its 0.4 dB goes to gain.

* interstage coupling, series element of the match (33.7 fF)
XCP cp bp cap_cmim w=4.69u l=4.69u
XCN cn bn cap_cmim w=4.69u l=4.69u

* stage 2 base shunt inductor, coupled halves of 37.4 pH (56.1 pH a side)
LBP bp xbp 37.4p
RBP xbp btap 2.88
RBN btap xbn 2.88
LBN xbn bn 37.4p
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
