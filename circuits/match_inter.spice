* match_inter: stage 1 collector load, coupling and stage 2 base feed
* element values from python -m towlna.design.matching, on the extracted stages

.subckt match_inter cp cn bp bn vdd vss

* collector shunt inductor, coupled halves of 27.1 pH (40.7 pH a side in differential mode)
LCP cp xcp 27.1p
RCP xcp ctap 2.09
RCN ctap xcn 2.09
LCN xcn cn 27.1p
KC LCP LCN 0.5

* collector feed and common-mode damping, 3 ohm (9 mV at 3 mA)
XRCT ctap vdd vss rppd w=66u l=0.5u

* collector trap, 125 ohm and the least cap_cmim a side to a common centre
* It loads the stage 1 collectors above the band. Without it, stage 1 in place falls to a mu
* of 1.047 at 298.5 GHz (cap_wcs_hbt_bcs, twice the drawn branch inductance, make gainplane at
* the stage currents of lna_bias), under the 1.05 of the back-off rule. It costs about 0.35 dB
* at slow_hot. The 5 kohm bleed only gives the centre a DC path.
XRTRP cp trp vss rppd w=2u l=0.7u
XCTRP trp trc cap_cmim w=1.14u l=1.14u
XCTRN trn trc cap_cmim w=1.14u l=1.14u
XRTRN cn trn vss rppd w=2u l=0.7u
XRTRC trc vss vss rppd w=0.5u l=9.46u

* interstage coupling, series element of the match (34.0 fF)
XCP cp bp cap_cmim w=4.71u l=4.71u
XCN cn bn cap_cmim w=4.71u l=4.71u

* stage 2 base shunt inductor, coupled halves of 34.3 pH (51.5 pH a side)
LBP bp xbp 34.3p
RBP xbp btap 2.64
RBN btap xbn 2.64
LBN xbn bn 34.3p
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
