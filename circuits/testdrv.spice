* testdrv: output buffer of one sequencer bit

* Sized like a small standard-cell buffer, which drives the decoder gates of testmux.
.subckt testdrv in out vdd vss
Xmp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends testdrv
