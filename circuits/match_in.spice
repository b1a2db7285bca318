* match_in: input match of stage 1, pad coupling and base bias feed
* element values from python -m towlna.design.matching, on the extracted stages

.subckt match_in rfp rfn bp bn vdd vss

* pad coupling, series element of the match (21.3 fF)
XCP rfp bp cap_cmim w=3.72u l=3.72u
XCN rfn bn cap_cmim w=3.72u l=3.72u

* pad bleed, 5 kohm to vss
* It gives the pads a DC path and a little loss at the low end, where the coupling
* capacitors leave the ports nearly open and mu otherwise sits a few ppm above 1.
XRLP rfp vss vss rppd w=0.5u l=9.46u
XRLN rfn vss vss rppd w=0.5u l=9.46u

* base shunt inductor, coupled halves of 26.0 pH (39.0 pH a side in differential mode)
* The series R gives the pair a differential Q of 15 at 122.5 GHz.
LBP bp xbp 26.0p
RBP xbp tap 2.00
RBN tap xbn 2.00
LBN xbn bn 26.0p
KB LBP LBN 0.5

* base feed and common-mode damping, 20 ohm
XRT tap vdd vss rppd w=10u l=0.5u
* The decoupling sits on the supply side of the damping resistor, because
* at the tap it would short the damping in common mode.
XCD vdd vss cap_cmim w=25.77u l=25.77u

* wire estimates
* pad lead to the coupling capacitor, about 40 um
cw_rfp rfp vss 5f
cw_rfn rfn vss 5f
* inductor end to the base strap, about 20 um
cw_bp bp vss 3f
cw_bn bn vss 3f

.ends match_in
