* testmux: test-mode select and sense level shift

.subckt testmux_inv a y vdd vss
Xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends testmux_inv

.subckt testmux_nand3 a b c y vdd vss
Xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmna y a na vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xmnb na b nb vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xmnc nb c vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends testmux_nand3

.subckt testmux_nor2 a b y vdd vss
Xmpa y a mid vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmpb mid b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends testmux_nor2

.subckt testmux det s1 s2 en sel1 sel0 out ib vdd vss

* decoder
Xinven en enb vdd vss testmux_inv
Xinv1 sel1 sel1b vdd vss testmux_inv
Xinv0 sel0 sel0b vdd vss testmux_inv
Xnand0 en sel1b sel0b pick0b vdd vss testmux_nand3
Xnand1 en sel1b sel0 pick1b vdd vss testmux_nand3
Xnand2 en sel1 sel0b pick2b vdd vss testmux_nand3
Xnand3 en sel1 sel0 pick3b vdd vss testmux_nand3
Xbuf0 pick0b pick0 vdd vss testmux_inv
Xbuf1 pick1b pick1 vdd vss testmux_inv
Xbuf2 pick2b pick2 vdd vss testmux_inv
Xbuf3 pick3b pick3 vdd vss testmux_inv

* switches
* NMOS alone is enough, because every input stays below 0.6 V.
Xsw0 det pick0 out vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsw1 s1 pick1 out vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsw2 s2 pick2 out vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsw3 shift pick3 out vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmoff out enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* shift current bias, off unless en is high
* The switch is an NMOS because pb sits near 0.5 V at slow_cold, where a PMOS switch would hardly conduct.
Xmpb pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xmsw pb en ib vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmpu pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* shift current, 40 uA steered to the node being read
* One source serves every node, so its mismatch cancels in the subtraction.
* It rests on the reference outside the sense codes, to keep its drain from
* swinging to vdd between states.
Xmsh steer pb vdd vdd sg13_lv_pmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
Xnorrest pick1 pick2 rest vdd vss testmux_nor2
Xst1 steer pick1 s1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xst2 steer pick2 s2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xst3 steer rest shift vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* shift reference, drawn like the two 10 kohm averaging resistors of a stage
* Code 11 reads this node. The tester subtracts it from each sense reading, which
* cancels the 0.2 V shift, its corner spread and the buffer offset.
Xrsh1 shift vss vss rppd w=2u l=77u
Xrsh2 shift vss vss rppd w=2u l=77u
.ends testmux
