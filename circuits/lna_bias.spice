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

* stage mirrors, 50 uA each
Xmib1a ib1 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmib1b ib1 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmib2a ib2 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xmib2b ib2 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* detector reference, 25 uA
Xmdet ibdet pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* test blocks, 10 uA sinks
Xmbufc ibbuf iref sbuf vss sg13_lv_nmos w=8.6u l=1u ad=2.924p as=2.924p pd=17.88u ps=17.88u
Xmbuf sbuf gref vss vss sg13_lv_nmos w=8.6u l=2u ad=2.924p as=2.924p pd=17.88u ps=17.88u
Xmmuxc ibmux iref smux vss sg13_lv_nmos w=8.6u l=1u ad=2.924p as=2.924p pd=17.88u ps=17.88u
Xmmux smux gref vss vss sg13_lv_nmos w=8.6u l=2u ad=2.924p as=2.924p pd=17.88u ps=17.88u
.ends lna_bias
