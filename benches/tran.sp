towlna tran: whole circuit with a -40 dBm tone at 122.5 GHz, transient and AC gain
.include circuits/towlna_analog.spice

* supply and reference
Vdd vdd 0 {vdd}
Vref refsup 0 {vdd}
Iref refsup iref 100u

* test controls held in normal operation
Vlow low 0 0
Rten low test_en 1k
Rts1 low test_sel1 1k
Rts0 low test_sel0 1k
Cpin test_out 0 10p
Rpin test_out 0 1Meg

* balanced tone, -40 dBm available: 8.944 mV peak differential EMF behind 100 ohm
.param ftone=122.5e9
Vsp src_p 0 dc 0 ac 0.5 sin(0 4.472m {ftone} 0 0 0)
Vsn src_n 0 dc 0 ac 0.5 180 sin(0 4.472m {ftone} 0 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

* 100 ohm differential load
Rlp rfout_p 0 50
Rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref test_en test_sel1 test_sel0 test_out towlna_analog

.control
set num_threads=1
set filetype=binary

* stage currents and least tail Vds at the operating point
* The collector current of each stage is read in the shunt inductors of the network on its
* collectors, because the devices of an extracted stage are renumbered.
op
let stage1_ma = (abs(i(l.xdut.xmatch_inter.lcp)) + abs(i(l.xdut.xmatch_inter.lcn))) * 1e3
let stage2_ma = (abs(i(l.xdut.xmatch_out.lcp)) + abs(i(l.xdut.xmatch_out.lcn))) * 1e3
let tail1_mv = min(v(xdut.xstage1.ep) - v(xdut.xstage1.sp), v(xdut.xstage1.en) - v(xdut.xstage1.sn)) * 1e3
let tail2_mv = min(v(xdut.xstage2.ep) - v(xdut.xstage2.sp), v(xdut.xstage2.en) - v(xdut.xstage2.sn)) * 1e3
let tail_vds_mv = min(tail1_mv, tail2_mv)
print stage1_ma stage2_ma tail_vds_mv

* current error against the nominal 3.2 mA and 5.4 mA
let stage1_error_pct = (stage1_ma / 3.2 - 1) * 100
let stage2_error_pct = (stage2_ma / 5.4 - 1) * 100
print stage1_error_pct stage2_error_pct

* AC gain at the tone, 1 V differential EMF
ac lin 1 122.5e9 122.5e9
let vd = v(rfout_p) - v(rfout_n)
let ac_gain_db = db(4 * mag(vd) * mag(vd)) / 2
print ac_gain_db

* transient: 3 ns from the operating point, 40 points a carrier period, last 1 ns kept
save v(rfout_p) v(rfout_n) v(src_p) v(src_n)
tran 0.2041p 3n 2n 0.2041p
write tran.raw time v(rfout_p) v(rfout_n) v(src_p) v(src_n)
.endc
.end
