* ---------------------------------------------------------------------------
* circuit_noise.sp: the extracted circuit's input-referred noise for the model
* ---------------------------------------------------------------------------
* The fixture as the noise bench has it: a noiseless 50 ohm source, the quad with
* a static LO. At 30 GHz every device's share is kept, so that the quad's own
* noise, which the model's bench adds again from the real quad, is taken out.

vsupply vcc 0 {vdd}
xref iref reference_source
xdut rfin outp outn iref vcc 0 enakora
xquad outp outn lop lon ifp ifn 0 mixer_quad
rlo_p lo_p lop 50
rlo_n lo_n lon 50
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0

.control
set num_threads=1
noise v(outp, outn) vsource lin 51 27.5G 32.5G
setplot noise1
wrdata circuit_noise.dat inoise_spectrum onoise_spectrum
noise v(outp, outn) vsource lin 1 30G 30G 1
setplot noise3
set filetype=ascii
write circuit_noise_spot.raw
.endc
.end
