* ---------------------------------------------------------------------------
* circuit_compression.sp: single-tone compression of the extracted circuit at 30 GHz
* ---------------------------------------------------------------------------
* The fixture with a static LO and one 30 GHz tone, at seven available levels
* from -40 to -16 dBm, one run each. The model's third-order term is fitted on
* the four lowest, below the onset near -28 dBm where the balun's pair runs out
* of tail current; the higher three carry the run past its 1 dB compression
* point, -17.6 to -19.8 dBm over the corners. Over the four lowest the gain
* moves by thousandths of a dB and tenths of a degree, so they take the tight
* tolerances and the 0.1 ps step that the two-tone bench uses for its low-level
* run. The higher three, which only place the 1 dB point, take 0.25 ps: at
* -25 dBm it reads the gain 0.008 dB from 0.1 ps, in 22 s against 49 s (scratch
* copies of this deck at tt, 2026-12-22).
* Each run is 2 ns; 1 to 2 ns holds 30 whole periods, after the tanks and the
* coupling capacitors have settled to the tone.

.param level=-40
.param emf={sqrt(0.4*10**(level/10))}

.include ../fixture.sp

vsupply vcc 0 {vdd}
* static LO
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0
vsource source 0 dc 0 sin(0 {emf} 30G)
rsource source rfin 50

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9 abstol=1e-14
save v(source) v(outp) v(outn)
alterparam level=-40
reset
tran 0.1p 2n 0 0.1p
wrdata compression_1.dat v(source) v(outp) v(outn)
alterparam level=-36
reset
tran 0.1p 2n 0 0.1p
wrdata compression_2.dat v(source) v(outp) v(outn)
alterparam level=-32
reset
tran 0.1p 2n 0 0.1p
wrdata compression_3.dat v(source) v(outp) v(outn)
alterparam level=-29
reset
tran 0.1p 2n 0 0.1p
wrdata compression_4.dat v(source) v(outp) v(outn)
alterparam level=-25
reset
tran 0.25p 2n 0 0.25p
wrdata compression_5.dat v(source) v(outp) v(outn)
alterparam level=-21
reset
tran 0.25p 2n 0 0.25p
wrdata compression_6.dat v(source) v(outp) v(outn)
alterparam level=-16
reset
tran 0.25p 2n 0 0.25p
wrdata compression_7.dat v(source) v(outp) v(outn)
.endc
.end
