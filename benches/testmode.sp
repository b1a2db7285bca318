towlna testmode: whole circuit in test mode, detector step at -30 dBm, sense levels and buffer error
.include circuits/towlna_analog.spice

* supply and reference
Vdd vdd 0 {vdd}
Vref refsup 0 {vdd}
Iref refsup iref 100u

* select sequence, one state for each segment: DET, REF, SENSE1, SENSE2
.param segment=120n edge=1n
Ven en_drv 0 {vdd}
Vsel1 sel1_drv 0 pwl(0 0 {segment} 0 {segment+edge} {vdd} {2*segment} {vdd} {2*segment+edge} 0 {3*segment} 0 {3*segment+edge} {vdd})
Vsel0 sel0_drv 0 pwl(0 0 {segment} 0 {segment+edge} {vdd} {3*segment} {vdd} {3*segment+edge} 0)
Rten en_drv test_en 1k
Rts1 sel1_drv test_sel1 1k
Rts0 sel0_drv test_sel0 1k
Cten test_en 0 20f
Cts1 test_sel1 0 20f
Cts0 test_sel0 0 20f

* test pin load, probe needle and meter
Cpin test_out 0 10p
Rpin test_out 0 1Meg

* balanced tone, -30 dBm available: 28.28 mV peak differential EMF behind 100 ohm
.param tone_delay=1
Vsp src_p 0 dc 0 sin(0 14.142m 122.5e9 {tone_delay} 0 0)
Vsn src_n 0 dc 0 sin(0 14.142m 122.5e9 {tone_delay} 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50
Rlp rfout_p 0 50
Rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref test_en test_sel1 test_sel0 test_out towlna_analog

.control
set num_threads=1

* levels with no tone, one segment a state
save v(test_out) v(xdut.mux_out)
tran 100p 480n 0 100p
meas tran det_off avg v(test_out) from=110n to=120n
meas tran ref avg v(test_out) from=230n to=240n
meas tran sense1 avg v(test_out) from=350n to=360n
meas tran sense2 avg v(test_out) from=470n to=480n
meas tran mux_det avg v(xdut.mux_out) from=110n to=120n
meas tran mux_ref avg v(xdut.mux_out) from=230n to=240n
let det_off_mv = det_off * 1e3
let ref_mv = ref * 1e3
let sense1_mv = (sense1 - ref) * 1e3
let sense2_mv = (sense2 - ref) * 1e3
let buffer_error_mv = max(abs(det_off - mux_det), abs(ref - mux_ref)) * 1e3
print det_off_mv ref_mv sense1_mv sense2_mv buffer_error_mv

* detector step: DET from the operating point, tone on after 0.5 ns, 40 points a carrier period
* The levels above stay in the plot tran1, which the step below reads back.
alterparam tone_delay=0.5n
reset
save v(test_out) v(xdut.det_out)
tran 0.2041p 30n 0 0.2041p
meas tran det_on avg v(test_out) from=28n to=30n
meas tran raw_off find v(xdut.det_out) at=0.4n
meas tran raw_on avg v(xdut.det_out) from=28n to=30n
let det_delta_mv = (det_on - tran1.det_off) * 1e3
let det_raw_delta_mv = (raw_on - raw_off) * 1e3
print det_delta_mv det_raw_delta_mv
.endc
.end
