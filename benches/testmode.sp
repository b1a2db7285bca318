towlna testmode: whole circuit in test mode, stepped by towlna_seq on a tester clock, with the detector step at -30 dBm
.include circuits/towlna_analog.spice
.include circuits/towlna.spice

* supply and reference
Vdd vdd 0 {vdd}
Vref refsup 0 {vdd}
Iref refsup iref 100u

* tester pins, 1 kohm drivers with 5 ns edges and the pad and probe capacitance
* run and rst_n rise after the operating point, so the sequencer is cleared while run is low.
* The first tclk pulse steps to DET. The buffer comes up from OFF in about 400 ns (within 0.5 mV
* at slow_cold), because its output stage bias is filtered, so DET is held 550 ns before the
* tone and then 24 ns with it.
* The window is the cost of the run. At slow_hot, where the step is least, test_out overshoots
* the step by about 20% near 16 ns and rings with a period near 30 ns, and it is within about
* 1 mV of its settled level after 24 ns. The large steps of the other corners are still moving
* there (det_drift_mv), because the detector output passes the top of the test_out range.
* Every later state is held 150 ns, where a first run settled within 0.2 mV after 35 ns.
.param edge=5n width=50n first=50n tone_on=600n window=24n hold=150n
.param second={tone_on+40n}
Vrun run_drv 0 pwl(0 0 10n 0 {10n+edge} {vdd})
Vrst rst_drv 0 pwl(0 0 20n 0 {20n+edge} {vdd})
Vclk clk_drv 0 pwl(0 0
+ {first} 0 {first+edge} {vdd} {first+width} {vdd} {first+width+edge} 0
+ {second} 0 {second+edge} {vdd} {second+width} {vdd} {second+width+edge} 0
+ {second+hold} 0 {second+hold+edge} {vdd} {second+hold+width} {vdd} {second+hold+width+edge} 0
+ {second+2*hold} 0 {second+2*hold+edge} {vdd} {second+2*hold+width} {vdd} {second+2*hold+width+edge} 0)
Rrun run_drv run 1k
Rrst rst_drv rst_n 1k
Rclk clk_drv tclk 1k
Crun run 0 1p
Crst rst_n 0 1p
Cclk tclk 0 1p

* test pin load, probe needle and meter
Cpin test_out 0 10p
Rpin test_out 0 1Meg

* balanced tone, -30 dBm available: 28.28 mV peak differential EMF behind 100 ohm
* The second source of each pair cancels the first after the window, a whole number of periods later.
.param carrier=122.5e9
Vsp tone_p 0 sin(0 14.142m {carrier} {tone_on} 0 0)
Vsn tone_n 0 sin(0 14.142m {carrier} {tone_on} 0 180)
Vsp_stop tone_p src_p sin(0 14.142m {carrier} {tone_on+window} 0 0)
Vsn_stop tone_n src_n sin(0 14.142m {carrier} {tone_on+window} 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50
Rlp rfout_p 0 50
Rln rfout_n 0 50

* step pilot, outside the circuit
* ngspice keeps one maximum step for a whole run, and 0.2 ps over the 450 ns of buffer start-up
* would take hours. So the run has a coarse maximum step, and the truncation error of these two
* capacitors, driven in quadrature at 6 times the carrier while the tone is on, holds every step
* of the window just below a fortieth of the carrier period. The large offset keeps the charge
* tolerance steady over a cycle, so the steps stay within about 10% of each other. The calibration
* rests on reltol=1e-4 and trtol=7, set below, and an error line voids the run if a step was too long.
.param pilot={6*carrier}
Vpilot_i pilot_i 0 sin(10 1 {pilot} {tone_on} 0 0)
Vpilot_q pilot_q 0 sin(10 1 {pilot} {tone_on} 0 90)
Vpilot_i_stop pilot_i pilot_i_c sin(0 1 {pilot} {tone_on+window} 0 0)
Vpilot_q_stop pilot_q pilot_q_c sin(0 1 {pilot} {tone_on+window} 0 90)
Cpilot_i pilot_i_c 0 100f
Cpilot_q pilot_q_c 0 100f

xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref tclk rst_n run test_out towlna

* sequencer image, built by make cosim
* The card is kept in the bench rather than in circuits/towlna.spice, because the image is a build
* product that only a signoff run finds, through $ROOT. The delay stands for a flop's clock to output.
.model towlna_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/towlna_seq.vvp"] delay=100p

.control
set num_threads=1

* XSPICE devices lower trtol to 1 for the whole circuit. We keep the default of the other
* benches, for which the step pilot is calibrated.
set xtrtol=7
option reltol=1e-4
save v(test_out) v(xdut.test_en) v(xdut.test_sel1) v(xdut.test_sel0) v(xdut.xanalog.mux_out) v(xdut.xanalog.det_out) v(vdd)
tran 100p 1100n 0 100p

* levels, each at the end of its state
meas tran supply avg v(vdd) from=30n to=50n
meas tran off avg v(test_out) from=40n to=50n
meas tran det_off avg v(test_out) from=590n to=600n
meas tran ref avg v(test_out) from=770n to=780n
meas tran sense1 avg v(test_out) from=920n to=930n
meas tran sense2 avg v(test_out) from=1070n to=1080n
meas tran mux_det avg v(xdut.xanalog.mux_out) from=590n to=600n
meas tran mux_ref avg v(xdut.xanalog.mux_out) from=770n to=780n
let off_mv = off * 1e3
let det_off_mv = det_off * 1e3
let ref_mv = ref * 1e3
let sense1_mv = (sense1 - ref) * 1e3
let sense2_mv = (sense2 - ref) * 1e3
let buffer_error_mv = max(abs(det_off - mux_det), abs(ref - mux_ref)) * 1e3
print off_mv det_off_mv ref_mv sense1_mv sense2_mv buffer_error_mv

* select codes, test_en test_sel1 test_sel0 read as a number
meas tran en_off find v(xdut.test_en) at=45n
meas tran sel1_off find v(xdut.test_sel1) at=45n
meas tran sel0_off find v(xdut.test_sel0) at=45n
meas tran en_det find v(xdut.test_en) at=595n
meas tran sel1_det find v(xdut.test_sel1) at=595n
meas tran sel0_det find v(xdut.test_sel0) at=595n
meas tran en_ref find v(xdut.test_en) at=775n
meas tran sel1_ref find v(xdut.test_sel1) at=775n
meas tran sel0_ref find v(xdut.test_sel0) at=775n
meas tran en_sense1 find v(xdut.test_en) at=925n
meas tran sel1_sense1 find v(xdut.test_sel1) at=925n
meas tran sel0_sense1 find v(xdut.test_sel0) at=925n
meas tran en_sense2 find v(xdut.test_en) at=1075n
meas tran sel1_sense2 find v(xdut.test_sel1) at=1075n
meas tran sel0_sense2 find v(xdut.test_sel0) at=1075n
let half = supply / 2
let code_off = 4 * (en_off gt half) + 2 * (sel1_off gt half) + (sel0_off gt half)
let code_det = 4 * (en_det gt half) + 2 * (sel1_det gt half) + (sel0_det gt half)
let code_ref = 4 * (en_ref gt half) + 2 * (sel1_ref gt half) + (sel0_ref gt half)
let code_sense1 = 4 * (en_sense1 gt half) + 2 * (sel1_sense1 gt half) + (sel0_sense1 gt half)
let code_sense2 = 4 * (en_sense2 gt half) + 2 * (sel1_sense2 gt half) + (sel0_sense2 gt half)
let select_errors = (code_off ne 0) + (code_det ne 4) + (code_ref ne 7) + (code_sense1 ne 5) + (code_sense2 ne 6)
print code_off code_det code_ref code_sense1 code_sense2 select_errors

* detector step, DET with the tone at the end of its window against DET just before it
meas tran det_on avg v(test_out) from=622n to=624n
meas tran det_on_early avg v(test_out) from=620n to=622n
meas tran raw_off avg v(xdut.xanalog.det_out) from=590n to=600n
meas tran raw_on avg v(xdut.xanalog.det_out) from=622n to=624n
let det_delta_mv = (det_on - det_off) * 1e3
let det_raw_delta_mv = (raw_on - raw_off) * 1e3
let det_drift_mv = (det_on - det_on_early) * 1e3
print det_delta_mv det_raw_delta_mv det_drift_mv

* largest step while the tone is on, after its first nanosecond
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let stepped = time[1,points-1]
let inside = (stepped gt 601n) and (stepped lt 624n)
let rf_step_ps = vecmax(step * inside) * 1e12
print rf_step_ps
if rf_step_ps > 1e12 / (40 * 122.5e9)
  echo Error: a step of the RF window is longer than a fortieth of the carrier period
end

* waveforms of the whole reading for the datasheet, on the 100 ps grid
linearize v(test_out) v(xdut.test_en) v(xdut.test_sel1) v(xdut.test_sel0)
write testmode_levels.raw v(test_out) v(xdut.test_en) v(xdut.test_sel1) v(xdut.test_sel0)
.endc
.end
