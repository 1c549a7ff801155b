* ---------------------------------------------------------------------------
* twotone.sp: low-level two-tone intercept, collector stress at -25 dBm
* ---------------------------------------------------------------------------
* Two copies of the IP, the fixture's and a second one, run twice. First both
* take -25 dBm tones for the collector stress, the fixture's copy with a static
* LO and the second with the 29 GHz LO. Then both have a static LO and take
* -44 and -41 dBm tones for the intercept. At -44 dBm IM3 sits 75 to 85 dB
* under the tones, so that run alone takes a fine step and tight tolerances.
* Each run is 2.5 ns, since the envelope peaks 1 ns in, and 0.5 to 2.5 ns holds
* two whole beats and whole periods of every tone.
.include fixture.sp

* available power per tone, dBm, and its peak EMF
.param tone=-25 tone_sw=-25 losw=1
.param emf={sqrt(0.4*10**(tone/10))}
.param emf_sw={sqrt(0.4*10**(tone_sw/10))}

vsupply vcc 0 {vdd}

* tones at 29.5 and 30.5 GHz, the fixture's copy
vtone_low  source mid sin(0 {emf} 29.5G)
vtone_high mid    0   sin(0 {emf} 30.5G)
rsource source rfin 50

* static LO, the fixture's copy
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

* tones at 29.5 and 30.5 GHz, the second copy
vtone_low_sw  source_sw mid_sw sin(0 {emf_sw} 29.5G)
vtone_high_sw mid_sw    0      sin(0 {emf_sw} 30.5G)
rsource_sw source_sw rfin_sw 50

* second copy: 29 GHz LO, 0 to vlo, 4 ps edges, through 50 ohm; static unless losw=1
xref_sw iref_sw reference_source
xsw rfin_sw outp_sw outn_sw iref_sw en vcc 0 enakora
xquad_sw outp_sw outn_sw lop_sw lon_sw ifp_sw ifn_sw 0 mixer_quad
vlo_p_sw lo_p_sw 0 pulse({vlo*(1-losw)} {vlo} 0 4p 4p {0.5/29e9 - 4p} {1/29e9})
vlo_n_sw lo_n_sw 0 pulse({vlo*losw} 0 0 4p 4p {0.5/29e9 - 4p} {1/29e9})
rlo_p_sw lo_p_sw lop_sw 50
rlo_n_sw lo_n_sw lon_sw 50

.control
* every node is saved: the post finds each npn13G2's nets in the netlist that ran
set filetype=binary

* stress: -25 dBm, static and switching LO
tran 0.5p 2.5n 0 0.5p
write twotone_stress.raw

* intercept: -44 dBm into the fixture's copy, -41 dBm into the second, static LO
* At slow_hot a 0.25 ps step read the -41 dBm intercept 0.2 to 0.9 dB off with
* reltol 1e-5 or 1e-6. A 0.1 ps step with reltol 1e-6 agrees with 0.05 ps and
* reltol 1e-7 within 0.03 dB at -41 dBm and 0.11 dB at -44 dBm. From -41 to -38
* dBm the IM3 slope was 2.81 at slow_hot, where the balun's IM3 partly cancels the
* LNA's: a pair 3 dB lower reads 2.88 (Enakora design failures, 7.5).
alterparam tone=-44
alterparam tone_sw=-41
alterparam losw=0
reset
option reltol=1e-6 vntol=1e-9 abstol=1e-14
tran 0.1p 2.5n 0 0.1p
write twotone_low.raw v(source) v(outp) v(outn) v(source_sw) v(outp_sw) v(outn_sw)
.endc
.end
