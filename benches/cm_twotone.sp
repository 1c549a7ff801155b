* ---------------------------------------------------------------------------
* cm_twotone.sp: mode 3 two-tone intercept at the IF, LO running
* ---------------------------------------------------------------------------
* Two copies of the IP in mode 3, the fixture's and a second one, in one run:
* tones at 30.0 and 30.2 GHz, -44 dBm each into the fixture's copy and -41 dBm
* each into the second, the 29 GHz LO at +6 dBm a side at both. The IF tones
* fall at 1.0 and 1.2 GHz and the third-order products at 0.8 and 1.4 GHz, all
* on the 0.2 GHz grid, so the 5 ns window from 1 to 6 ns holds whole periods of
* every tone, product, RF tone and LO harmonic. IM3 sits 70 to 80 dB under the
* IF tones, so the run takes the step and tolerances that mode 1's twotone
* found right (0.1 ps, reltol 1e-6).
*
* Start: the LO's turn-on moves cap_mixer's taps 150 mV down at once (at tt),
* and they come back through the IF loads while vgate, which takes their
* current, recovers with its own 6 ns; the varactors' bias moves with them,
* and the gain's drift through the window put skirts 58 dB under each tone
* one bin away, on the products. So the run
* starts with the taps precharged: the transient's operating point holds each
* copy's taps, each on its own, at vgate plus the shift that the first two LO
* periods take off it, found by three short runs, and holds vgate where the free operating
* point has it. This is initial condition only; the circuit is unchanged.
.include cm_fixture.sp

* available power per tone, dBm, and its peak EMF
.param tone=-44 tone_sw=-41
.param emf={sqrt(0.4*10**(tone/10))}
.param emf_sw={sqrt(0.4*10**(tone_sw/10))}

* LO level: available power per side in dBm, and its peak EMF
.param lo_dbm=6
.param lo_emf={sqrt(0.4*10**(lo_dbm/10))}

* precharge of each copy's taps and vgate, set in .control
.param tap1=0 tap2=0 tap3=0 tap4=0 gate=0
.param tap1_sw=0 tap2_sw=0 tap3_sw=0 tap4_sw=0 gate_sw=0

vsupply vcc 0 {vdd}

* tones at 30.0 and 30.2 GHz, the fixture's copy
vtone_low  source mid sin(0 {emf} 30.0G)
vtone_high mid    0   sin(0 {emf} 30.2G)
rsource source rfin 50

* LO: 29 GHz sine, complementary, AC-coupled in cap_mixer; each copy has its
* own 50 ohm a side
vlo_p lo_p 0 dc 0 sin(0 {lo_emf} 29G 0 0 0)
vlo_n lo_n 0 dc 0 sin(0 {lo_emf} 29G 0 0 180)

* the second copy: its own reference, the same enable drive, supply and LO EMF
vtone_low_sw  source_sw mid_sw sin(0 {emf_sw} 30.0G)
vtone_high_sw mid_sw    0      sin(0 {emf_sw} 30.2G)
rsource_sw source_sw rfin_sw 50
xref_sw iref_sw reference_source
xsw rfin_sw lop_sw lon_sw ifp_sw ifn_sw iref_sw en vcc 0 enakora_cm
rlo_p_sw lo_p lop_sw 50
rlo_n_sw lo_n lon_sw 50

.ic v(xdut.xmix.t1)={tap1} v(xdut.xmix.t2)={tap2} v(xdut.xmix.t3)={tap3} v(xdut.xmix.t4)={tap4} v(xdut.xmix.vgate)={gate}
.ic v(xsw.xmix.t1)={tap1_sw} v(xsw.xmix.t2)={tap2_sw} v(xsw.xmix.t3)={tap3_sw} v(xsw.xmix.t4)={tap4_sw} v(xsw.xmix.vgate)={gate_sw}

.control
set filetype=binary

* the free operating point (.ic holds nodes in a transient's operating point
* only): vgate, where the taps settle with the LO running
option reltol=1e-6 vntol=1e-9 abstol=1e-14 interp
op
let g = v(xdut.xmix.vgate)
set gate = "$&g"
alterparam gate = $gate
set tap1 = "$gate"
set tap2 = "$gate"
set tap3 = "$gate"
set tap4 = "$gate"
let g = v(xsw.xmix.vgate)
set gate_sw = "$&g"
alterparam gate_sw = $gate_sw
set tap1_sw = "$gate_sw"
set tap2_sw = "$gate_sw"
set tap3_sw = "$gate_sw"
set tap4_sw = "$gate_sw"

* three short runs of two LO periods: each moves every tap's start by what its
* mean over those periods misses vgate (at tt: 150, 22 and 4 mV). The taps are
* set one by one: their turn-on shifts differ by a few mV, which the IF's
* differential time constant would otherwise carry into the window
repeat 3
  alterparam tap1 = $tap1
  alterparam tap2 = $tap2
  alterparam tap3 = $tap3
  alterparam tap4 = $tap4
  alterparam tap1_sw = $tap1_sw
  alterparam tap2_sw = $tap2_sw
  alterparam tap3_sw = $tap3_sw
  alterparam tap4_sw = $tap4_sw
  reset
  option reltol=1e-6 vntol=1e-9 abstol=1e-14 interp
  tran 0.5p 70p 0 0.1p
  meas tran mean avg v(xdut.xmix.t1) from=0 to=68.9655p
  let next = $tap1 + $gate - mean
  set tap1 = "$&next"
  meas tran mean avg v(xdut.xmix.t2) from=0 to=68.9655p
  let next = $tap2 + $gate - mean
  set tap2 = "$&next"
  meas tran mean avg v(xdut.xmix.t3) from=0 to=68.9655p
  let next = $tap3 + $gate - mean
  set tap3 = "$&next"
  meas tran mean avg v(xdut.xmix.t4) from=0 to=68.9655p
  let next = $tap4 + $gate - mean
  set tap4 = "$&next"
  meas tran mean avg v(xsw.xmix.t1) from=0 to=68.9655p
  let next = $tap1_sw + $gate_sw - mean
  set tap1_sw = "$&next"
  meas tran mean avg v(xsw.xmix.t2) from=0 to=68.9655p
  let next = $tap2_sw + $gate_sw - mean
  set tap2_sw = "$&next"
  meas tran mean avg v(xsw.xmix.t3) from=0 to=68.9655p
  let next = $tap3_sw + $gate_sw - mean
  set tap3_sw = "$&next"
  meas tran mean avg v(xsw.xmix.t4) from=0 to=68.9655p
  let next = $tap4_sw + $gate_sw - mean
  set tap4_sw = "$&next"
  echo "precharge: taps $tap1 $tap2 $tap3 $tap4 V and $tap1_sw $tap2_sw $tap3_sw $tap4_sw V, vgate $gate and $gate_sw V"
end

* the run: every node voltage is saved, so the post finds each device's nets in
* the netlist that ran; output is interpolated onto a 0.5 ps grid, while the
* solver's step stays at 0.1 ps or finer
alterparam tap1 = $tap1
alterparam tap2 = $tap2
alterparam tap3 = $tap3
alterparam tap4 = $tap4
alterparam tap1_sw = $tap1_sw
alterparam tap2_sw = $tap2_sw
alterparam tap3_sw = $tap3_sw
alterparam tap4_sw = $tap4_sw
reset
option reltol=1e-6 vntol=1e-9 abstol=1e-14 interp
tran 0.5p 6n 0 0.1p
write cm_twotone.raw
rusage
.endc
.end
