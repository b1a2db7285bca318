* match_out: stage 2 collector load and output match to 100 ohm differential
* element values from python -m towlna.design.matching, on the extracted stages

.subckt match_out cp cn rfp rfn vdd vss

* collector shunt inductor, coupled halves of 20.9 pH (31.3 pH a side in differential mode)
LCP cp xcp 20.9p
RCP xcp ctap 1.61
RCN ctap xcn 1.61
LCN xcn cn 20.9p
KC LCP LCN 0.5

* collector feed and common-mode damping, about 5 ohm (27 mV at 5.4 mA)
* Half this held stage 2 in place in common mode only to 1.04 near 245 GHz at cap_wcs_hbt_bcs
* with twice the drawn bus and branch inductance (make gainplane). The drop moves the collectors
* 17 mV closer to the bases.
XRCT ctap vdd vss rppd w=40u l=0.5u
XCD vdd vss cap_cmim w=25.77u l=25.77u

* output coupling, series element of the match (29.1 fF)
XCP cp rfp cap_cmim w=4.35u l=4.35u
XCN cn rfn cap_cmim w=4.35u l=4.35u

* pad bleed, 5 kohm to vss, for the same reason as at the input
XRLP rfp vss vss rppd w=0.5u l=9.46u
XRLN rfn vss vss rppd w=0.5u l=9.46u

* wire estimates
* inductor end to the collector strap, about 20 um
cw_cp cp vss 3f
cw_cn cn vss 3f
* coupling capacitor to the pad and the detector tap, about 40 um
cw_rfp rfp vss 5f
cw_rfn rfn vss 5f

.ends match_out
