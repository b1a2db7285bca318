* testin: test pin input, Schmitt trigger with a pull-down

.subckt testin pin out vdd vss

* pull-down, about 50 kohm
* A floating pin reads low, and a tester behind 1 kohm loses only 2% of its swing.
Xrpd pin vss vss rppd w=0.5u l=96u

* Schmitt trigger
* The feedback devices set the hysteresis, about 0.25 V at 1.2 V.
Xmp1 pa pin vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmp2 sb pin pa vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmn2 sb pin na vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmn1 na pin vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmpf pa sb vss vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmnf na sb vdd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverter
Xmpo out sb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmno out sb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends testin
