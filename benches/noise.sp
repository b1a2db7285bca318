towlna noise: differential noise figure at 122.5 GHz from .noise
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

* balanced source, 50 ohm a side, 100 ohm differential EMF of 1 V
Vsig sig 0 dc 0 ac 1
Esp src_p 0 sig 0 0.5
Esn src_n 0 sig 0 -0.5
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

* noiseless 50 ohm loads, so that only the source and the amplifier count
Rlp rfout_p 0 50 noisy=0
Rln rfout_n 0 50 noisy=0

xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref test_en test_sel1 test_sel0 test_out towlna_analog

.control
set num_threads=1
set filetype=binary
noise v(rfout_p, rfout_n) Vsig lin 1 122.5e9 122.5e9
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum

* spectrum for the datasheet, 100 to 150 GHz
noise v(rfout_p, rfout_n) Vsig lin 101 100e9 150e9
setplot noise2
write noise_sweep.raw frequency inoise_spectrum
.endc
.end
