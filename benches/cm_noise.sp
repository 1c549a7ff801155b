* ---------------------------------------------------------------------------
* cm_noise.sp: mode 3 chain noise figure, an estimate from .noise
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the chain's figure is put together
* from linear .noise runs and the conversion gains of one transient:
* - A transient with the LO running gives the conversion to the IF (1 GHz grid)
*   of a 30 GHz tone (signal, 1.0 GHz) and a 27.75 GHz tone (image, 1.25 GHz),
*   both -40 dBm at rfin, and of small currents into the mixer's RF port at
*   56.5 and 58.75 GHz (2 LO band) and 85.25 and 87.5 GHz (3 LO band).
* - .noise with the LO held static gives the density at the mixer's RF port
*   (xdut.outp to xdut.outn) at 30 and 28 GHz and at 57, 59, 86 and 88 GHz, and
*   the density at the IF pair at 1 GHz, the mixer's own (its resistors and
*   varactors, and what reaches the IF directly).
* - The LO is held at three points of its cycle, the bias and 0.71 and 1.0 of
*   the running LO's peak across the mixer's LO ends, by DC currents into those
*   ends; the densities are averaged over the cycle by symmetry.
* cm_noise_post.py adds these at the IF, each band's port density times its
* conversion, and divides by the 290 K source's share in the signal band.
* Left out: the varactors' noise as they swing, beyond the three held points,
* and the LO source's own noise; the image tone sits 0.25 GHz off the image
* of 1 GHz, and each harmonic probe is offset the same way.
.include cm_fixture.sp

* LO level as in cm_function; RF tones at -40 dBm available each
.param lo_dbm=6 lo_on=1
.param lo_emf={sqrt(0.4*10**(lo_dbm/10))}
.param emf={sqrt(0.4*10**(-40/10))}
.param probe=50u

vsupply vcc 0 {vdd}

* RF: signal and image in series; the signal source is the .noise input. The
* source resistor is noiseless; its 290 K noise is added in cm_noise_post.py.
vsig   source mid dc 0 ac 1 sin(0 {emf} 30G)
vimage mid    0   dc 0 sin(0 {emf} 27.75G)
rsource source rfin 50 noisy=0

* LO: 29 GHz sine, complementary, from the fixture's 50 ohm a side
vlo_p lo_p 0 dc 0 sin(0 {lo_on*lo_emf} 29G 0 0 0)
vlo_n lo_n 0 dc 0 sin(0 {lo_on*lo_emf} 29G 0 0 180)

* LO harmonic-band probes: ideal currents across the mixer's RF port
iprobe1 xdut.outn xdut.outp dc 0 sin(0 {probe} 56.5G)
iprobe2 xdut.outn xdut.outp dc 0 sin(0 {probe} 58.75G)
iprobe3 xdut.outn xdut.outp dc 0 sin(0 {probe} 85.25G)
iprobe4 xdut.outn xdut.outp dc 0 sin(0 {probe} 87.5G)

* held LO: DC currents through the LO ends' bias resistors, zero while running
iheld_p xdut.xmix.vend xdut.xmix.lo1 dc 0
iheld_n xdut.xmix.vend xdut.xmix.lo2 dc 0

.control
set filetype=binary

* conversion gains, LO running: 1 ns to settle, then 4 ns of whole periods
save v(source) v(mid) v(xdut.outp) v(xdut.outn) v(ifp) v(ifn) v(xdut.xmix.lo1) v(xdut.xmix.lo2) v(xdut.xmix.vend)
option reltol=1e-5 vntol=1e-9 abstol=1e-14
tran 0.1p 5n 0 0.1p
write cm_noise_tran.raw
meas tran lo_high max v(xdut.xmix.lo1) from=1n to=5n
meas tran lo_low min v(xdut.xmix.lo1) from=1n to=5n
let lo_peak = (lo_high - lo_low) / 2
set lo_peak = "$&lo_peak"
echo "lo_peak_v = $lo_peak"

* static LO: the resistance that the held currents meet, from a 10 uA trial
alterparam lo_on=0
reset
alter iheld_p dc = 10u
alter iheld_n dc = -10u
op
let ohms = (v(xdut.xmix.lo1) - v(xdut.xmix.vend)) / 10u
set ohms = "$&ohms"
echo "held_ohms = $ohms"

* held point 0: cos(phase) 0
let held = 0 * $lo_peak / $ohms
alter iheld_p dc = $&held
let held = -held
alter iheld_n dc = $&held
op
let held_v = v(xdut.xmix.lo1) - v(xdut.xmix.vend)
echo "held_0_v = $&held_v"
noise v(xdut.outp, xdut.outn) vsig lin 2 28G 30G 1
setplot previous
wrdata cm_noise_rf_0.dat inoise_spectrum onoise_spectrum
set filetype=ascii
write cm_noise_rf.raw
set filetype=binary
noise v(xdut.outp, xdut.outn) vsig lin 2 57G 59G
setplot previous
wrdata cm_noise_h2_0.dat inoise_spectrum onoise_spectrum
noise v(xdut.outp, xdut.outn) vsig lin 2 86G 88G
setplot previous
wrdata cm_noise_h3_0.dat inoise_spectrum onoise_spectrum
noise v(ifp, ifn) vsig lin 2 1G 1.25G 1
setplot previous
wrdata cm_noise_if_0.dat inoise_spectrum onoise_spectrum
set filetype=ascii
write cm_noise_if.raw
set filetype=binary

* held point 1: cos(phase) 0.7071
let held = 0.7071 * $lo_peak / $ohms
alter iheld_p dc = $&held
let held = -held
alter iheld_n dc = $&held
op
let held_v = v(xdut.xmix.lo1) - v(xdut.xmix.vend)
echo "held_1_v = $&held_v"
noise v(xdut.outp, xdut.outn) vsig lin 2 28G 30G 1
setplot previous
wrdata cm_noise_rf_1.dat inoise_spectrum onoise_spectrum
noise v(xdut.outp, xdut.outn) vsig lin 2 57G 59G
setplot previous
wrdata cm_noise_h2_1.dat inoise_spectrum onoise_spectrum
noise v(xdut.outp, xdut.outn) vsig lin 2 86G 88G
setplot previous
wrdata cm_noise_h3_1.dat inoise_spectrum onoise_spectrum
noise v(ifp, ifn) vsig lin 2 1G 1.25G 1
setplot previous
wrdata cm_noise_if_1.dat inoise_spectrum onoise_spectrum

* held point 2: cos(phase) 1
let held = 1 * $lo_peak / $ohms
alter iheld_p dc = $&held
let held = -held
alter iheld_n dc = $&held
op
let held_v = v(xdut.xmix.lo1) - v(xdut.xmix.vend)
echo "held_2_v = $&held_v"
noise v(xdut.outp, xdut.outn) vsig lin 2 28G 30G 1
setplot previous
wrdata cm_noise_rf_2.dat inoise_spectrum onoise_spectrum
noise v(xdut.outp, xdut.outn) vsig lin 2 57G 59G
setplot previous
wrdata cm_noise_h2_2.dat inoise_spectrum onoise_spectrum
noise v(xdut.outp, xdut.outn) vsig lin 2 86G 88G
setplot previous
wrdata cm_noise_h3_2.dat inoise_spectrum onoise_spectrum
noise v(ifp, ifn) vsig lin 2 1G 1.25G 1
setplot previous
wrdata cm_noise_if_2.dat inoise_spectrum onoise_spectrum
rusage
.endc
.end
