* operating point case, written by tests/cases/make_cases.sh
* The same ladder with a resistor across the lower capacitor, so the operating point converges.

V1 in 0 dc 1 ac 1
R1 in out 1k
C1 out mid 1p
C2 mid 0 1p
R3 mid 0 1Meg
R2 out 0 1k

.control
set num_threads=1
ac lin 3 1e9 3e9
.endc
.end
