* pad_noise.sp: matched 6 dB T pad through .noise
* The pad sits at 290 K (16.85 C), so its noise figure equals its loss.
* The source and load resistors are noiseless: the source's noise is taken
* at 290 K in the measurement code, and a two-port's figure excludes its load.

.param k = {10**(6/20)}
.param rseries = {50*(k-1)/(k+1)}
.param rshunt = {2*50*k/(k*k-1)}
.temp 16.85

vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid {rseries}
r2 mid 0 {rshunt}
r3 mid out {rseries}
rl out 0 50 noisy=0

.control
set num_threads=1
noise v(out) vs lin 21 27.5G 32.5G
setplot noise1
wrdata pad_noise.dat inoise_spectrum onoise_spectrum
noise v(out) vs lin 1 30G 30G 1
setplot noise3
set filetype=ascii
write pad_noise.raw
set filetype=binary
write pad_noise_binary.raw
.endc
.end
