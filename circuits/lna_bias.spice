* lna_bias: mirrors every bias current of the IP from iref

.subckt lna_bias iref ib1 ib2 ibdet ibbuf ibmux vdd vss

* reference, two 50 uA units under cascodes
* The 0.2 V drop on xrref biases the NMOS cascodes, which hold every NMOS mirror
* at the reference's Vds over supply and corner. Nothing here is self-biased.
Xrref iref gref vss rppd w=1u l=7.5u
Xmrefc1 gref iref sref vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmref1 sref gref vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmrefc2 gref iref sref vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmref2 sref gref vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* feed of the PMOS side, 50 uA
Xmfeedc pgate iref sfeed vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmfeed sfeed gref vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* PMOS diode, two 25 uA units
* About 1 uA a square, so that the outputs hold their current up to 0.3 V below vdd.
Xmpd1 pgate pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmpd2 pgate pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* stage mirrors, about 28 uA fixed and 25 uA from each tail loop
* The fixed part grows with the stage current, so that each loop tops up the same 25 uA
* as before and keeps its gain and phase margin.
Xmib1a ib1 pgate vdd vdd sg13_lv_pmos w=45u l=2u ng=4 ad=8.55p as=11.93p pd=46.52u ps=69.62u
Xmib1b ib1 gloop1 vdd vdd sg13_lv_pmos w=14u l=2u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u
Xmib2a ib2 pgate vdd vdd sg13_lv_pmos w=46u l=2u ng=4 ad=8.74p as=12.19p pd=47.52u ps=71.12u
Xmib2b ib2 gloop2 vdd vdd sg13_lv_pmos w=14u l=2u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u

* tail loops
* The tails see 0.15 V to 0.42 V of Vds over the corners, and at l=0.13u their current follows
* it, so a plain mirror from the stage's diode ran 11% low at slow_cold and 8% high at fast_cold.
* Each loop holds one finger drawn like its stage's tail, with the drain at the pair's emitter
* level, at the tail's current a finger, and tops up its ib pin until the finger carries it.

* emitter level of the pairs
* An npn13G2 at 75 uA runs at about a tenth of the pairs' density, and xrhb drops the 62 mV of
* Vbe that it lacks, plus the 5 mV of the base feeds.
Xrhb vdd hb vss rppd w=0.5u l=1.76u
Xqhb hb hb he vss npn13G2 Nx=1
Xmhb he gref vss vss sg13_lv_nmos w=60u l=2u ng=6 ad=11.4p as=15.9p pd=62.28u ps=93.18u

* stage 1 finger, 80 uA with 27 mV of degeneration like the tail
* The finger current sets the stage current, 1.6 mA a half or 0.8 mA per Nx unit. More current
* raises the gain (0.34 dB at slow_hot with stage 2 below), but the tail drop then lifts the
* full-current sense reading toward its 30 mV top (29 mV at the wcs rppd corner), and the tail
* Vds at slow_cold falls by about 6 mV.
Xmt1a rd1 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmt1b rd1 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmt1c rd1 pgate vdd vdd sg13_lv_pmos w=46u l=2u ng=4 ad=8.74p as=12.19p pd=47.52u ps=71.12u
Xmrep1 rd1 ib1 rs1 vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xrrep1 rs1 vss vss rppd w=0.75u l=0.7u

* stage 1 error amplifier, 10 uA, PMOS pair for inputs down to 0.15 V
Xma1t at1 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Xma1p ad1 he at1 vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xma1n gloop1 rd1 at1 vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xma1d ad1 ad1 vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xma1m gloop1 ad1 vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage 1 dominant pole, about 9 pF
* The replica saturates at 1.32 V, which raises the loop gain and lowers the pole of its
* drain, so 3 pF left 29 degrees of margin at 1.32 V and 0 C (0.6 pF oscillated near 43 MHz).
Xcl1 gloop1 vdd cap_cmim w=78u l=78u

* stage 2 finger, 84 uA, 2.7 mA a half or 0.9 mA per Nx unit, for the same reasons
Xmt2a rd2 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmt2b rd2 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmt2c rd2 pgate vdd vdd sg13_lv_pmos w=53u l=2u ng=4 ad=10.07p as=14.04p pd=54.52u ps=81.62u
Xmrep2 rd2 ib2 rs2 vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xrrep2 rs2 vss vss rppd w=0.78u l=0.7u

* stage 2 error amplifier and pole
Xma2t at2 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Xma2p ad2 he at2 vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xma2n gloop2 rd2 at2 vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xma2d ad2 ad2 vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xma2m gloop2 ad2 vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xcl2 gloop2 vdd cap_cmim w=78u l=78u

* detector reference, 25 uA
Xmdet ibdet pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* test blocks, 10 uA sinks
Xmbufc ibbuf iref sbuf vss sg13_lv_nmos w=8.6u l=1u ad=2.924p as=2.924p pd=17.88u ps=17.88u
Xmbuf sbuf gref vss vss sg13_lv_nmos w=8.6u l=2u ad=2.924p as=2.924p pd=17.88u ps=17.88u
Xmmuxc ibmux iref smux vss sg13_lv_nmos w=8.6u l=1u ad=2.924p as=2.924p pd=17.88u ps=17.88u
Xmmux smux gref vss vss sg13_lv_nmos w=8.6u l=2u ad=2.924p as=2.924p pd=17.88u ps=17.88u
.ends lna_bias
