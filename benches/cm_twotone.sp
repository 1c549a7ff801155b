* ---------------------------------------------------------------------------
* cm_twotone.sp: mode 3 two-tone intercept at the IF, LO running
* ---------------------------------------------------------------------------
* Two copies of the IP in mode 3, the fixture's and a second one, in one run:
* tones at 30.0 and 30.2 GHz, -44 dBm each into the fixture's copy and -41 dBm
* each into the second, the 29 GHz LO at both. The IF tones fall at 1.0 and 1.2
* GHz and the third-order products at 0.8 and 1.4 GHz, all on the 0.2 GHz grid,
* so the 5 ns window from 1 to 6 ns holds whole periods of every tone, product,
* RF tone and LO harmonic. The bias settles in the operating point; the first
* nanosecond lets the IF settle. IM3 sits 65 to 75 dB under the IF tones, so the
* run takes the step and tolerances that mode 1's twotone found right.
.include cm_fixture.sp

* available power per tone, dBm, and its peak EMF
.param tone=-44 tone_sw=-41
.param emf={sqrt(0.4*10**(tone/10))}
.param emf_sw={sqrt(0.4*10**(tone_sw/10))}

* LO level: available power per side in dBm, its peak EMF
.param lo_dbm=6
.param lo_emf={sqrt(0.4*10**(lo_dbm/10))}

vsupply vcc 0 {vdd}

* tones at 30.0 and 30.2 GHz, the fixture's copy
vtone_low  source mid sin(0 {emf} 30.0G)
vtone_high mid    0   sin(0 {emf} 30.2G)
rsource source rfin 50

* LO: 29 GHz sine, complementary; each copy has its own 50 ohm a side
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

.control
set filetype=binary
* every node voltage is saved, so the post finds each device's nets in the
* netlist that ran; output is interpolated onto a 0.5 ps grid, while the
* solver's step stays at 0.1 ps or finer
option reltol=1e-6 vntol=1e-9 abstol=1e-14 interp
tran 0.5p 6n 0 0.1p
write cm_twotone.raw
rusage
.endc
.end
