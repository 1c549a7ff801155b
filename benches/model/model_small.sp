* ---------------------------------------------------------------------------
* model_small.sp: the fitted model's small-signal figures, as the circuit's benches take them
* ---------------------------------------------------------------------------
* The model drives the real quad with a static LO, from the 50 ohm source: gain,
* S11, imbalance and phase error over the band as the ac bench reads them, and
* the noise figure from .noise as the noise bench reads it (noiseless source).

.include ../parts.sp

nmodel rfin outp outn enakora_fit
xquad outp outn lop lon ifp ifn 0 mixer_quad
rlo_p lo_p lop 50
rlo_n lo_n lon 50
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0

.control
pre_osdi enakora.osdi
set num_threads=1
* noise first, so that its spectrum is the plot noise1
noise v(outp, outn) vsource lin 51 27.5G 32.5G
setplot noise1
wrdata model_noise.dat inoise_spectrum onoise_spectrum
ac lin 51 27.5G 32.5G
wrdata model_band.dat v(rfin) v(outp) v(outn)
.endc
.end
