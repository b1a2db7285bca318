* noise figure cases, written by tests/cases/make_cases.sh
* 6.02 dB matched tee pad into a noiseless 50 ohm load and a noiseless x10 amplifier,
* and beside it a 50 ohm source into a noiseless amplifier alone

V1 src 0 dc 0 ac 1
Rs src in 50
R1 in mid 16.666666666666667
R2 mid 0 66.66666666666667
R3 mid pad 16.666666666666667
Gload pad 0 pad 0 0.02
Epad out 0 pad 0 10
Rpad out 0 50

V2 bare 0 dc 0 ac 1
Rbare bare sensed 50
Ebare out_bare 0 sensed 0 10
Rout_bare out_bare 0 50

.control
set num_threads=1
set filetype=ascii
option temp=16.85
noise v(out) V1 lin 2 1e9 2e9
write noise_pad.raw noise1.all
noise v(out_bare) V2 lin 2 1e9 2e9
write noise_source.raw noise3.all
option temp=126.85
noise v(out) V1 lin 2 1e9 2e9
write noise_pad_hot.raw noise5.all
option temp=16.85
set sqrnoise
noise v(out) V1 lin 2 1e9 2e9
write noise_pad_squared.raw noise7.all
.endc

.end
