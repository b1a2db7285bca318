* testbuf: unity-gain buffer that drives the test pin

* The amplifier keeps its inverting input as a pin, so that the buffer bench can break the loop.
.subckt testbuf_amp inp inm out en ib vdd vss

* enable
Xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias, 10 uA from lna_bias
* The switch is an NMOS because pb sits near 0.5 V at slow_cold, where a PMOS switch would hardly conduct.
Xmpb pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xmsw pb en ib vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmpu pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail 5 uA, cascode bias 2.5 uA
Xmpt tail pb vdd vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xmpc casc pb vdd vdd sg13_lv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xmnc casc casc vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pair
* Bulks on vdd raise the sources, which keeps the pair saturated with the input at 20 mV.
Xmp1 d1 inm tail vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xmp2 n1 inp tail vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* wide-swing cascode load
* The NMOS here has little output resistance, and the cascode is what keeps the offset at 20 mV small.
Xmn3c d1 casc s3 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xmn4c n1 casc s4 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xmn3 s3 d1 vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xmn4 s4 d1 vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* output stage, 120 uA
* Kept in weak inversion, so that it holds its gain in triode with the output at 20 mV.
Xmn5 out n1 vss vss sg13_lv_nmos w=240u l=0.5u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u
Xmp6 out pb vdd vdd sg13_lv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u

* compensation, unity gain near 10 MHz into the pin load
Xrz n1 nz vss rppd w=0.5u l=10u
Xcc nz out cap_cmim w=18u l=18u

* off state
Xmoff out enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmoffg n1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends testbuf_amp

.subckt testbuf in out en ib vdd vss
Xamp in out out en ib vdd vss testbuf_amp
.ends testbuf
