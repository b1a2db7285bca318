* tone reader case, written by tests/cases/make_cases.sh
* 1 GHz sine of 1 V through an RC low-pass with w R C = 1

V1 in 0 dc 0 sin(0 1 1e9)
R1 in out 159.15494309189535
C1 out 0 1p

.options method=trap
.control
set num_threads=1
set filetype=binary
save v(out)
tran 10p 4n 0 20p
write tone.raw v(out)
.endc

.end
