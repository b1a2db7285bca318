towlna test buffer: loop gain with the pin load, and following at 20 mV

* supply and enable
Vdd vdd 0 {vdd}
Ren vdd en 1k

* loop gain, amplifier at 0.2 V with the loop broken for AC only
* The margin is flat from 0.15 V to 0.4 V and larger below, where the output stage
* leaves saturation, so 0.2 V stands for the worst case in range.
Iref1 0 iref1 100u
Xbias1 iref1 loopib1 loopib2 loopdet loopbuf loopmux vdd 0 lna_bias
Vloopin loopin 0 0.2
Xamp loopin fb loopout en loopbuf vdd 0 testbuf_amp
Lbreak loopout fb 1G
Cinject fb inject 1
Vinject inject 0 dc 0 ac 1
Cloadloop loopout 0 10p
Rloadloop loopout 0 1meg

* following at 20 mV, the whole buffer
Iref2 0 iref2 100u
Xbias2 iref2 ib1 ib2 det buf mux vdd 0 lna_bias
Vin in 0 0.02
Xbuf in out en buf vdd 0 testbuf
Cload out 0 10p
Rload out 0 1meg

* stand-ins for the other bias pins
Vib1a loopib1 0 0.5
Vib2a loopib2 0 0.5
Vdeta loopdet 0 0.75
Vmuxa loopmux 0 0.5
Vib1b ib1 0 0.5
Vib2b ib2 0 0.5
Vdetb det 0 0.75
Vmuxb mux 0 0.5

.control
set num_threads=1
save loopout fb in out
op
let follow_error_mv = (v(out) - v(in)) * 1000
print follow_error_mv

ac dec 40 10 1G
let loop = -v(loopout) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + unity_deg
print phase_margin_deg
.endc

.end
