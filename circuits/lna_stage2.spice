* lna_stage2: npn13G2 pair sized for gain, neutralized and capacitively degenerated

.subckt lna_stage2 bp bn cp cn ib isense vdd vss

* pair, three Nx 1 instances a half, 2.7 mA a half (0.9 mA per Nx unit, held by the sense range)
XQP1 cp bp ep vss npn13G2 Nx=1
XQP2 cp bp ep vss npn13G2 Nx=1
XQP3 cp bp ep vss npn13G2 Nx=1
XQN1 cn bn en vss npn13G2 Nx=1
XQN2 cn bn en vss npn13G2 Nx=1
XQN3 cn bn en vss npn13G2 Nx=1

* neutralization, cross-coupled, 3.76 fF a side against a pair Cbc of 5.43 fF at 122.5 GHz
* Picked with Ce below on this extraction (make gainplane), whose drawn coupling of 1.04 fF from
* each base to the opposite collector, and about 0.6 fF from each middle plate to its base and
* to its collector, add to it. Each P and N pair has two parts, from each device's base to the
* other device's collector, 1.25 fF each. That is under the least MIM (1.14 um, about 2.1 fF),
* so a part is two 1.24 um cap_cmim in series on one Metal5 plate, the A side on the base.
* The plate between them has no DC path, as in silicon, where it settles through the dielectric.
* The simulator needs one for its operating point, so every configuration sets rshunt=1e12, whose
* 1 Tohm to ground moves no RF figure.
XCNP1A bp mp1 cap_cmim w=1.24u l=1.24u
XCNP1B cn mp1 cap_cmim w=1.24u l=1.24u
XCNN1A bn mn1 cap_cmim w=1.24u l=1.24u
XCNN1B cp mn1 cap_cmim w=1.24u l=1.24u
XCNN2A bn mn2 cap_cmim w=1.24u l=1.24u
XCNN2B cp mn2 cap_cmim w=1.24u l=1.24u
XCNP2A bp mp2 cap_cmim w=1.24u l=1.24u
XCNP2B cn mp2 cap_cmim w=1.24u l=1.24u
XCNP3A bp mp3 cap_cmim w=1.24u l=1.24u
XCNP3B cn mp3 cap_cmim w=1.24u l=1.24u
XCNN3A bn mn3 cap_cmim w=1.24u l=1.24u
XCNN3B cp mn3 cap_cmim w=1.24u l=1.24u

* emitter embedding, 97 fF in four parts (make gainplane)
* One part at each outer pair, and at the pair on the row's axis two parts of half the area
* and opposite orientation, so that the halves are images of each other. Each top plate sits
* on the device that meets its emitter line high. A part of 88 fF with twice its drawn branch
* resonates near 160 GHz and takes stage 2 in place under the rule near 250 GHz, so Ce is
* smaller than the gain alone would pick.
XCE1 en ep cap_cmim w=4.6u l=4.6u
XCE2 en ep cap_cmim w=3.24u l=3.24u
XCE3 ep en cap_cmim w=3.24u l=3.24u
XCE4 ep en cap_cmim w=4.6u l=4.6u

* tail sinks, 32 fingers of 2.5 um with shared drains, 50 times the mirror (about 33 fF on each emitter)
* At slow_cold the tails see about 0.145 V against a PSP vdss near 0.2 V, so they run
* slightly linear, and the tail loop in lna_bias tops up ib to hold the current within 2%.
* A saturated sink would need several times the width and drain capacitance on the emitters.
XMTP ep ib sp vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=15.2p as=15.95p pd=92.16u ps=97.76u
XMTN en ib sn vss sg13_lv_nmos w=80u l=0.13u ng=32 ad=15.2p as=15.95p pd=92.16u ps=97.76u
* 10 ohm, 27 mV at 2.7 mA
XRTP sp vss vss rppd w=20u l=0.5u
XRTN sn vss vss rppd w=20u l=0.5u

* mirror device, drain is the pin; 54 uA sets its Vgs, so the pin sits near 0.76 V at slow_cold
XMM ib ib sm vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
* 500 ohm, 27 mV at 54 uA like the tails
XRM sm vss vss rppd w=0.5u l=0.7u

* current sense, mean of the two degeneration drops
* Drawn wide like the reference in testmux, because their mismatch shows in the sense reading.
XRSP sp isense vss rppd w=2u l=77u
XRSN sn isense vss rppd w=2u l=77u

.ends lna_stage2
