towlna bias: start-up of the tail loops in lna_bias from a supply ramp, and their response to a supply step
.include circuits/towlna_analog.spice

* supply and reference ramp up together over 200 ns, then the supply steps up by 2% in 1 ns at 1.5 us
Vdd vdd 0 pwl(0 0 200n {vdd} 1.5u {vdd} 1.501u {1.02 * vdd})
Vref refsup 0 pwl(0 0 200n {vdd})
Iref refsup iref pwl(0 0 200n 100u)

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
tran 0.2n 2.5u uic

* degeneration drop of each stage: at 1 us, before the step, at its peak and trough after it, and settled
meas tran s1_start avg v(xdut.xstage1.sp) from=0.9u to=1.0u
meas tran s1_before avg v(xdut.xstage1.sp) from=1.4u to=1.5u
meas tran s1_peak max v(xdut.xstage1.sp) from=1.5u to=2.5u
meas tran s1_peak_at max_at v(xdut.xstage1.sp) from=1.5u to=2.5u
meas tran s1_trough min v(xdut.xstage1.sp) from=s1_peak_at to=2.5u
meas tran s1_after avg v(xdut.xstage1.sp) from=2.4u to=2.5u
meas tran s2_start avg v(xdut.xstage2.sp) from=0.9u to=1.0u
meas tran s2_before avg v(xdut.xstage2.sp) from=1.4u to=1.5u
meas tran s2_peak max v(xdut.xstage2.sp) from=1.5u to=2.5u
meas tran s2_peak_at max_at v(xdut.xstage2.sp) from=1.5u to=2.5u
meas tran s2_trough min v(xdut.xstage2.sp) from=s2_peak_at to=2.5u
meas tran s2_after avg v(xdut.xstage2.sp) from=2.4u to=2.5u

* start-up: time for each drop to reach 90% of its settled value, and its error at 1 us
let target1 = 0.9 * s1_before
let target2 = 0.9 * s2_before
meas tran rise1 when v(xdut.xstage1.sp)=$&target1 rise=1
meas tran rise2 when v(xdut.xstage2.sp)=$&target2 rise=1
let start1_ns = rise1 * 1e9
let start2_ns = rise2 * 1e9
let start1_error_pct = (s1_start / s1_before - 1) * 100
let start2_error_pct = (s2_start / s2_before - 1) * 100

* The supply step moves the tail current through its Vds at once, and the loop pulls it back.
* How far it swings past the settled value, against the first jump, stands in for the loops'
* phase margin: about 45% at 30 degrees, 20% at 45 degrees and under 10% at 60 degrees.
let ring1_pct = (s1_after - s1_trough) / (s1_peak - s1_after) * 100
let ring2_pct = (s2_after - s2_trough) / (s2_peak - s2_after) * 100
let jump1_pct = (s1_peak / s1_before - 1) * 100
let jump2_pct = (s2_peak / s2_before - 1) * 100
let settled1_pct = (s1_after / s1_before - 1) * 100
let settled2_pct = (s2_after / s2_before - 1) * 100
print start1_ns start2_ns start1_error_pct start2_error_pct ring1_pct ring2_pct jump1_pct jump2_pct settled1_pct settled2_pct
.endc
.end
