* ---------------------------------------------------------------------------
* cm_noise.sp: mode 3 chain noise figure, an estimate from .noise
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the chain's figure is an estimate,
* put together from linear .noise runs and the conversion of one transient:
* - A transient with the LO running (+6 dBm a side, as cm_function) gives the
*   conversion to the IF of a 30 GHz tone (signal, to 1.0 GHz) and a 27.75 GHz
*   tone (image, to 1.25 GHz), -40 dBm each at rfin, and of small currents into
*   the mixer's RF port at 56 and 60.25 GHz (2 LO bands, to 2.0 and 2.25 GHz)
*   and 85.25 and 88.5 GHz (3 LO bands, to 1.75 and 1.5 GHz). The window, 1 to
*   5 ns, holds whole periods of all.
* - .noise with the LO held static gives the density at the RF port (xdut.outp
*   to xdut.outn) at 30 and 28 GHz and at 57, 59, 86 and 88 GHz, the bands that
*   reach a 1 GHz IF, and the density at the IF pair at 1 GHz: the mixer's own
*   noise there, its resistors and varactors.
* - The LO is held at three points of its cycle: at its bias, and at 0.71 and
*   1.0 of the running LO's peak across the mixer's LO ends, set by DC currents
*   through their bias resistors. Averaged over the cycle, by the mixer's
*   symmetry in the LO's sign.
* cm_noise_post.py puts every density at the IF (each band's port density times
* its conversion) and divides by the 290 K source's share in the signal band:
* the single-sideband figure, the image band's noise counted as added noise.
* Left out: the varactors' noise as they swing between the held points, and any
* noise of the LO source beyond its 50 ohm. The image and harmonic tones sit
* 0.25 to 1.25 GHz off the IF of 1 GHz, so their conversions carry the IF
* load's slope over that span.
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
iprobe1 xdut.outn xdut.outp dc 0 sin(0 {probe} 56G)
iprobe2 xdut.outn xdut.outp dc 0 sin(0 {probe} 60.25G)
iprobe3 xdut.outn xdut.outp dc 0 sin(0 {probe} 85.25G)
iprobe4 xdut.outn xdut.outp dc 0 sin(0 {probe} 88.5G)

* held LO: DC currents through the LO ends' bias resistors, zero while running
iheld_p xdut.xmix.vend xdut.xmix.lo1 dc 0
iheld_n xdut.xmix.vend xdut.xmix.lo2 dc 0

.control
set filetype=binary

* conversion gains, LO running: 1 ns to settle, then 4 ns of whole periods
save v(source) v(mid) v(xdut.outp) v(xdut.outn) v(ifp) v(ifn) v(xdut.xmix.lo1) v(xdut.xmix.lo2) v(xdut.xmix.vend)
* At the deck's default tolerances the figure read within 0.002 dB of reltol
* 1e-5, vntol 1e-9 and abstol 1e-14 at tt, for 10 % less time.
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
