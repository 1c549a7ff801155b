* ---------------------------------------------------------------------------
* model_twotone.sp: the model's intercept, tones at 29.5 and 30.5 GHz
* ---------------------------------------------------------------------------
* The model drives a linear load, 100 ohm from each output to ground, near the
* quad's on-resistance. Its third-order term was fitted on the circuit driving the
* quad, so it already holds the quad's own distortion: driving the quad again
* would count that twice: a stand-in model read 3 dB more intercept into the
* quad than into resistors. The load is linear and follows the cubic, so the
* intercept does not depend on it. The term is a pure cubic, so any level below
* compression reads the same intercept; -30 dBm a tone puts IM3 about 50 dB
* under the tones. IM3 that far down needs the tight tolerances and the 0.1 ps
* step that the model's own tests use. 0.5 to 2.5 ns holds two whole beats.

.param tone=-30
.param emf={sqrt(0.4*10**(tone/10))}

nmodel rfin outp outn enakora_fit
rload_p outp 0 100
rload_n outn 0 100
vtone_low  source mid sin(0 {emf} 29.5G)
vtone_high mid    0   sin(0 {emf} 30.5G)
rsource source rfin 50

.control
pre_osdi enakora.osdi
set num_threads=1
option reltol=1e-6 vntol=1e-12 abstol=1e-15
save v(source) v(outp) v(outn)
tran 0.1p 2.5n 0 0.1p
wrdata model_twotone.dat v(source) v(outp) v(outn)
.endc
.end
