* det: square-law power detector on the RF output

.subckt det inp inn out ib vdd vss

* bias reference, 25 uA from lna_bias
Xqref ib ib vss vss npn13G2 Nx=1
Xcbias ib vss cap_cmim w=5u l=5u

* base feeds
* Kept near 5 kohm and narrow, because their own capacitance loads the RF input.
Xrb1 ib b1 vss rppd w=0.5u l=10u
Xrb2 ib b2 vss rppd w=0.5u l=10u
Xrb3 ib b3 vss rppd w=0.5u l=10u

* input coupling
* A larger cap gives more swing at the base but takes the input past 5 fF at slow_cold.
Xcc1 inp b1 cap_cmim w=2.9u l=2.9u
Xcc2 inn b2 cap_cmim w=2.9u l=2.9u
cw_inp inp vss 0.5f
cw_inn inn vss 0.5f
cw_b1 b1 vss 0.5f
cw_b2 b2 vss 0.5f

* squaring pair, one Nx unit each for the least capacitance
Xq1 col b1 vss vss npn13G2 Nx=1
Xq2 col b2 vss vss npn13G2 Nx=1

* collector fold, 50 uA quiescent, short for a fast mirror pole
Xmpd col col vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
Xmpo out col vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u

* quiescent subtraction
* A replica at the pair's bias removes one pair device's current from the output,
* so the output step is twice the relative rise of the pair current.
Xq3 rep b3 vss vss npn13G2 Nx=1
Xmpr rep rep vdd vdd sg13_lv_pmos w=25u l=1u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
Xmpm sub rep vdd vdd sg13_lv_pmos w=25u l=1u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
Xmnd sub sub vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
Xmns out sub vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* load and low-pass
* The drains on out add about as much as xcout, so the corner is near 230 MHz.
Xrout out vss vss rppd w=0.5u l=15u
Xcout out vss cap_cmim w=4u l=4u
.ends det
