# towlna datasheet

towlna amplifies a 122.5 GHz differential signal between 100 ohm ports, with a square-law detector on its output and a test path to one DC pin. The corner figures of every row are in the README. This page gives the curves and the figures of each block. Every figure here is from the schematic, and each names the run that made it.

## Gain and match

![Sdd21 and Sdd11 against frequency at each corner](plots/sparam.png)

From `make plots` (the sparam bench at each corner). The gain peaks between 115 and 119 GHz, a little below the carrier. Moving the peak up by scaling every matching inductor by 0.93 lowered the gain at 122.5 GHz (12.68 against 12.96 dB at slow_hot), so the networks stay as drawn.

## Amplifier stages

| | lna_stage1 | lna_stage2 |
|---|---|---|
| pair | 2 x npn13G2 Nx 1 a half | 3 x npn13G2 Nx 1 a half |
| current at tt | 3.02 mA | 5.05 mA |
| density | 0.75 mA per Nx unit, NFmin within 0.2 dB of its least | 0.83 mA per Nx unit, headroom limited |
| Cn, cross-coupled cap_cmim | 3.61 fF (pair Cbc 3.45 fF) | 5.43 fF (pair Cbc 5.16 fF) |
| Ce, cap_cmim between the emitters | 44 fF | 145 fF |
| tail sinks | sg13_lv 48 um / 0.13 um, 16.7 ohm rppd | sg13_lv 80 um / 0.13 um, 10 ohm rppd |
| optimum-load Q at the collector, slow_hot | 4.1 | 4.2 |

Stage currents from the tran bench at tt. Cn and Ce are the picks of `make gainplane`, which places each pair on the U/A plane and backs it off from the bound 2U-1+2sqrt(U(U-1)) until mu stays above 1 for the amplifier and each stage in place at every corner with the pair's Cbc moved by 15% either way, above 1.05 for each stage in place at slow_hot and fast_cold, and above 1.02 at the amplifier's ports where it has gain.

![U/A plane of both pairs](plots/gainplane.png)

The matching networks are centre-tapped pairs of coupled inductor halves (k 0.5, Q 15 at 122.5 GHz) with series cap_cmim. Each centre tap is a differential virtual ground and carries an rppd that damps the common mode only: 20 ohm at the base taps, which also feed the base bias from vdd, and 3 ohm and 2 ohm at the collector taps. A 5 kohm rppd from each RF pad to vss keeps mu clear of 1 at the low end, where the AC-coupled pads are nearly lossless.

## Device tables

![fT, fmax and NFmin of npn13G2 against current density](plots/tables.png)

From `make tables`, npn13G2 with self-heating at Vcb 0.

## Detector and test path

| Figure | tt | slow_hot | slow_cold | fast_cold | Run |
|---|---|---|---|---|---|
| detector step, 45 mV peak at its input (mV) | 24.5 | 18.2 | 28.2 | 29.6 | detector alone, 100 ohm source, 12 ns transient |
| detector quiescent output (V) | 0.216 | 0.230 | 0.233 | 0.200 | same |
| detector input capacitance per side (fF) | 4.49 | 4.81 | 4.84 | 4.11 | detector alone, AC |
| buffer unity-gain frequency (MHz) | 55.3 | 47.7 | 57.2 | 61.8 | buffer bench |
| buffer following error at 20 mV (mV) | 0.22 | 0.36 | 0.35 | 0.12 | buffer bench |
| buffer 1% settling of a 25 mV step (ns) | 11.3 | 10.8 | 12.0 | 11.0 | testbuf alone, 10 pF and 1 Mohm |

The detector is an npn13G2 squaring pair biased class AB, folded by a PMOS mirror into an rppd and cap_cmim low-pass (envelope corner 204 to 255 MHz). A replica device at the pair's bias subtracts one device's quiescent current, which doubles the relative step. The detector rows and the settling row come from block decks run while those blocks were designed, which are not committed; the other rows come from the buffer bench. The buffer draws about 0.5 mA in test mode and under 50 nA when off, and lna_bias draws 177 uA at tt.
