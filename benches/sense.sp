towlna stage current sense through the test mux and buffer

* supply and reference
Vdd vdd 0 {vdd}
Iref 0 iref 100u

* blocks
Xbias iref ib1 ib2 ibdet ibbuf ibmux vdd 0 lna_bias
Xdet rfp rfn det ibdet vdd 0 det
Xmux det isense1 isense2 en sel1 sel0 muxout ibmux vdd 0 testmux
Xbuf muxout test_out en ibbuf vdd 0 testbuf

* RF ports held by the output load, stage mirror diodes held near their level
Rportp rfp 0 50
Rportn rfn 0 50
Vib1 ib1 0 0.5
Vib2 ib2 0 0.5

* test pin load
Cpin test_out 0 10p
Rpin test_out 0 1meg

* stage 1 sense network, zero, half and full tail current
Itail1a vdd deg1a pwl(0 0 3u 0 3.001u 0.8m 6u 0.8m 6.001u 1.6m)
Itail1b vdd deg1b pwl(0 0 3u 0 3.001u 0.8m 6u 0.8m 6.001u 1.6m)
Xdeg1a deg1a 0 0 rppd w=12u l=0.5u
Xdeg1b deg1b 0 0 rppd w=12u l=0.5u
Xavg1a deg1a isense1 0 rppd w=2u l=77u
Xavg1b deg1b isense1 0 rppd w=2u l=77u

* stage 2 sense network
Itail2a vdd deg2a pwl(0 0 3u 0 3.001u 1.35m 6u 1.35m 6.001u 2.7m)
Itail2b vdd deg2b pwl(0 0 3u 0 3.001u 1.35m 6u 1.35m 6.001u 2.7m)
Xdeg2a deg2a 0 0 rppd w=20u l=0.5u
Xdeg2b deg2b 0 0 rppd w=20u l=0.5u
Xavg2a deg2a isense2 0 rppd w=2u l=77u
Xavg2b deg2b isense2 0 rppd w=2u l=77u

* selects through 1 kohm with 1 ns edges, codes 11, 01, 10 for each current
Ven enable 0 {vdd}
Vsel1 select1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
Vsel0 select0 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)
Ren enable en 1k
Rsel1 select1 sel1 1k
Rsel0 select0 sel0 1k

.control
set num_threads=1
save test_out
tran 2n 9u 0 10n

meas tran zero_ref avg v(test_out) from=0.9u to=1u
meas tran zero_s1 avg v(test_out) from=1.9u to=2u
meas tran zero_s2 avg v(test_out) from=2.9u to=3u
meas tran half_ref avg v(test_out) from=3.9u to=4u
meas tran half_s1 avg v(test_out) from=4.9u to=5u
meas tran half_s2 avg v(test_out) from=5.9u to=6u
meas tran full_ref avg v(test_out) from=6.9u to=7u
meas tran full_s1 avg v(test_out) from=7.9u to=8u
meas tran full_s2 avg v(test_out) from=8.9u to=9u

let shift_mv = zero_ref * 1000
let s1_zero_mv = (zero_s1 - zero_ref) * 1000
let s1_half_mv = (half_s1 - half_ref) * 1000
let s1_full_mv = (full_s1 - full_ref) * 1000
let s2_zero_mv = (zero_s2 - zero_ref) * 1000
let s2_half_mv = (half_s2 - half_ref) * 1000
let s2_full_mv = (full_s2 - full_ref) * 1000
print shift_mv
print s1_zero_mv
print s1_half_mv
print s1_full_mv
print s2_zero_mv
print s2_half_mv
print s2_full_mv
.endc

.end
