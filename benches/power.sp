towlna power: supply power in normal operation, no tone, from a transient
.include circuits/towlna_analog.spice

* supply and reference
Vdd vdd 0 {vdd}
Vref refsup 0 {vdd}
Iref refsup iref 100u

* test controls held in normal operation
Vlow low 0 0
Rten low test_en 1k
Rts1 low test_sel1 1k
Rts0 low test_sel0 1k
Cpin test_out 0 10p
Rpin test_out 0 1Meg

* 50 ohm at every RF pad
Rinp rfin_p 0 50
Rinn rfin_n 0 50
Routp rfout_p 0 50
Routn rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref test_en test_sel1 test_sel0 test_out towlna_analog

.control
set num_threads=1
save i(Vdd) v(vdd)
tran 50p 50n 0 50p
meas tran idd_avg avg i(Vdd) from=40n to=50n
meas tran vdd_avg avg v(vdd) from=40n to=50n
let pdc_mw = -idd_avg * vdd_avg * 1e3
print pdc_mw
.endc
.end
