* ---------------------------------------------------------------------------
* noise.sp: noise figure over the band, block shares at 30 GHz
* ---------------------------------------------------------------------------
* The source resistor is noiseless; its 290 K noise is added in noise_post.py.
* The quad sits with a static LO: ngspice has no periodic noise analysis, so the
* figure of the switching circuit is an estimate from .noise.
.include fixture.sp

vsupply vcc 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0

* static LO
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

.control
noise v(outp, outn) vsource lin 51 27.5G 32.5G
setplot noise1
wrdata noise_band.dat inoise_spectrum onoise_spectrum

* one point with every device's share
noise v(outp, outn) vsource lin 1 30G 30G 1
setplot noise3
set filetype=ascii
write noise_spot.raw
.endc
.end
