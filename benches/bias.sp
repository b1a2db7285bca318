towlna bias: start-up of the tail loops in lna_bias from a supply ramp, and their response to a step of iref
.include circuits/towlna_analog.spice

* supply and reference ramp up together over 200 ns, then iref steps by 5% at 1.5 us
Vdd vdd 0 pwl(0 0 200n {vdd})
Vref refsup 0 pwl(0 0 200n {vdd})
Iref refsup iref pwl(0 0 200n 100u 1.5u 100u 1.501u 105u)

* test controls held in normal operation
Vlow low 0 0
Rten low test_en 1k
Rts1 low test_sel1 1k
Rts0 low test_sel0 1k
Cpin test_out 0 10p
Rpin test_out 0 1Meg

* 100 ohm at both RF ports
Rinp rfin_p 0 50
Rinn rfin_n 0 50
Rlp rfout_p 0 50
Rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref test_en test_sel1 test_sel0 test_out towlna_analog

.control
set num_threads=1
save v(xdut.xstage1.sp) v(xdut.xstage2.sp)
tran 0.5n 2.5u uic

* degeneration drop of each stage: at 1 us, before the step and after it
meas tran s1_start avg v(xdut.xstage1.sp) from=0.9u to=1.0u
meas tran s1_before avg v(xdut.xstage1.sp) from=1.4u to=1.5u
meas tran s1_after avg v(xdut.xstage1.sp) from=2.4u to=2.5u
meas tran s1_peak max v(xdut.xstage1.sp) from=1.5u to=2.5u
meas tran s2_start avg v(xdut.xstage2.sp) from=0.9u to=1.0u
meas tran s2_before avg v(xdut.xstage2.sp) from=1.4u to=1.5u
meas tran s2_after avg v(xdut.xstage2.sp) from=2.4u to=2.5u
meas tran s2_peak max v(xdut.xstage2.sp) from=1.5u to=2.5u

* start-up: time for each drop to reach 90% of its settled value, and its error at 1 us
let target1 = 0.9 * s1_before
let target2 = 0.9 * s2_before
meas tran rise1 when v(xdut.xstage1.sp)=$&target1 rise=1
meas tran rise2 when v(xdut.xstage2.sp)=$&target2 rise=1
let start1_ns = rise1 * 1e9
let start2_ns = rise2 * 1e9
let start1_error_pct = (s1_start / s1_before - 1) * 100
let start2_error_pct = (s2_start / s2_before - 1) * 100

* The overshoot of the 5% step stands in for the loops' phase margin: a second-order loop
* with 45 degrees overshoots by about 23%.
let step1_overshoot_pct = (s1_peak - s1_after) / (s1_after - s1_before) * 100
let step2_overshoot_pct = (s2_peak - s2_after) / (s2_after - s2_before) * 100
let step1_pct = (s1_after / s1_before - 1) * 100
let step2_pct = (s2_after / s2_before - 1) * 100
print start1_ns start2_ns start1_error_pct start2_error_pct step1_overshoot_pct step2_overshoot_pct step1_pct step2_pct
.endc
.end
