* raw and log reader cases, written by tests/cases/make_cases.sh
* RC tee between two 50 ohm ports: R1 = 50, C1 = 1 pF, R3 = 10

V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in out 50
C1 out 0 1p
R3 out out2 10
V2 out2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set filetype=ascii
ac lin 3 1e9 3e9
op
write ladder_ascii.raw ac1.all op1.all
sp lin 3 1e9 3e9
write ladder_sp.raw
set filetype=binary
write ladder_binary.raw sp1.all op1.all
setplot ac1
meas ac out_db find vdb(out) at=2e9
meas ac out_beyond find vdb(out) at=9e9
.endc

.end
