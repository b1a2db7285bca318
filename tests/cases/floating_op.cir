* operating point case, written by tests/cases/make_cases.sh
* The middle node of two series capacitors has no DC path, so gmin and source stepping fail
* and ngspice falls back to a transient operating point.

V1 in 0 dc 1 ac 1
R1 in out 1k
C1 out mid 1p
C2 mid 0 1p
R2 out 0 1k

.control
set num_threads=1
ac lin 3 1e9 3e9
.endc
.end
