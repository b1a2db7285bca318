* testbuf: unity-gain buffer that drives the test pin

* The amplifier keeps its inverting input as a pin, so that the buffer bench can break the loop.
.subckt testbuf_amp inp inm out en ib vdd vss

* enable
Xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias, 10 uA from lna_bias, 1 uA a micron of width at l=0.5u
* The switch is an NMOS because pb sits near 0.5 V at slow_cold, where a PMOS switch would hardly conduct.
Xmpb pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
Xmsw pb en ib vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmpu pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail 60 uA, cascode bias 5 uA
* The long diode sets the cascode gates high enough for the 30 uA load devices, which
* have only the gate voltage of xmn5 (0.27 V at fast_cold) to work in.
Xmpt tail pb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
Xmpc casc pb vdd vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xmnc casc casc vss vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pair, wide for gain and headroom at 20 mV
* Bulks on vdd raise the sources, which keeps the pair saturated with the input at 20 mV.
Xmp1 d1 inm tail vdd sg13_lv_pmos w=60u l=1u ng=8 ad=11.4p as=13.65p pd=63.04u ps=78.64u
Xmp2 n1 inp tail vdd sg13_lv_pmos w=60u l=1u ng=8 ad=11.4p as=13.65p pd=63.04u ps=78.64u

* wide-swing cascode load
* The NMOS here has little output resistance, and the cascode is what keeps the offset at 20 mV small.
* Short and wide, so that the mirror pole sits far above the unity-gain frequency.
Xmn3c d1 casc s3 vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Xmn4c n1 casc s4 vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Xmn3 s3 d1 vss vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Xmn4 s4 d1 vss vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* output stage bias, filtered
* The output couples into the gate of xmp6 through its overlap capacitance. On the diode node
* that kick decayed in about 10 ns and set the settling time, so we low-pass it here, well
* below the unity-gain frequency, where the loop gain suppresses it.
Xrf pb pbo vss rppd w=0.5u l=100u
Xcf pbo vdd cap_cmim w=36u l=36u
Xmpuo pbo en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output stage, 400 uA for an output pole near 150 MHz into 10 pF
* xmn5 is kept in weak inversion, so that it holds some gain in triode with the output at 20 mV.
* Its short length keeps the gate capacitance well below the Miller capacitance.
Xmn5 out n1 vss vss sg13_lv_nmos w=800u l=0.25u ng=80 ad=152p as=155p pd=830.4u ps=851u
Xmp6 out pbo vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40 ad=76p as=79p pd=415.2u ps=435.8u

* compensation, unity gain near 55 MHz
* The zero of xrz (about 1.6 kohm) sits near the output pole.
Xrz n1 nz vss rppd w=1u l=6u
Xcc nz out cap_cmim w=22u l=22u

* off state
Xmoff out enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmoffg n1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends testbuf_amp

.subckt testbuf in out en ib vdd vss
Xamp in out out en ib vdd vss testbuf_amp
.ends testbuf
