* lna_stage1: npn13G2 pair sized for noise, neutralized and capacitively degenerated

.subckt lna_stage1 bp bn cp cn ib isense vdd vss

* pair, two Nx 1 instances a half, 1.6 mA a half (0.8 mA per Nx unit, NFmin within 0.2 dB of its least)
XQP1 cp bp ep vss npn13G2 Nx=1
XQP2 cp bp ep vss npn13G2 Nx=1
XQN1 cn bn en vss npn13G2 Nx=1
XQN2 cn bn en vss npn13G2 Nx=1

* neutralization, cross-coupled, 2.31 fF a side against a pair Cbc of 3.62 fF at 122.5 GHz
* Picked with Ce below on this extraction (make gainplane), whose drawn coupling of 0.70 fF from
* each base to the opposite collector, and about 0.6 fF from each middle plate to its base and
* to its collector, add to it. Each P and N pair has two parts, from each device's base to the
* other device's collector, 1.16 fF each. That is under the least MIM (1.14 um, about 2.1 fF),
* so a part is two 1.19 um cap_cmim in series on one Metal5 plate, the A side on the base.
* The plate between them has no DC path, as in silicon, where it settles through the dielectric.
* The simulator needs one for its operating point, so every configuration sets rshunt=1e12, whose
* 1 Tohm to ground moves no RF figure.
XCNP1A bp mp1 cap_cmim w=1.19u l=1.19u
XCNP1B cn mp1 cap_cmim w=1.19u l=1.19u
XCNN1A bn mn1 cap_cmim w=1.19u l=1.19u
XCNN1B cp mn1 cap_cmim w=1.19u l=1.19u
XCNP2A bp mp2 cap_cmim w=1.19u l=1.19u
XCNP2B cn mp2 cap_cmim w=1.19u l=1.19u
XCNN2A bn mn2 cap_cmim w=1.19u l=1.19u
XCNN2B cp mn2 cap_cmim w=1.19u l=1.19u

* emitter embedding, 24.6 fF in two parts, one at each pair (make gainplane)
* Series inductance in one long Ce connection turns the degeneration inductive above the band.
* The top plate sits on the device that meets its emitter line high, so the two halves' parts
* are of opposite orientation.
XCE1 en ep cap_cmim w=2.81u l=2.81u
XCE2 ep en cap_cmim w=2.81u l=2.81u

* tail sinks, 20 fingers of 2.4 um, 30 times the mirror
* At slow_cold the tails see about 0.145 V against a PSP vdss near 0.2 V, so they run
* slightly linear, and the tail loop in lna_bias tops up ib to hold the current within 2%.
* A saturated sink would need several times the width and drain capacitance on the emitters.
XMTP ep ib sp vss sg13_lv_nmos w=48u l=0.13u ng=20 ad=9.12p as=9.84p pd=55.6u ps=61u
XMTN en ib sn vss sg13_lv_nmos w=48u l=0.13u ng=20 ad=9.12p as=9.84p pd=55.6u ps=61u
* 16.7 ohm, 27 mV at 1.6 mA
XRTP sp vss vss rppd w=12u l=0.5u
XRTN sn vss vss rppd w=12u l=0.5u

* mirror device, drain is the pin; 53 uA sets its Vgs, so the pin sits near 0.76 V at slow_cold
XMM ib ib sm vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
* 500 ohm, 27 mV at 53 uA like the tails
XRM sm vss vss rppd w=0.5u l=0.7u

* current sense, mean of the two degeneration drops
* Drawn wide like the reference in testmux, because their mismatch shows in the sense reading.
XRSP sp isense vss rppd w=2u l=77u
XRSN sn isense vss rppd w=2u l=77u

.ends lna_stage1
