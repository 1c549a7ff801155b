* ---------------------------------------------------------------------------
* twotone.sp: collector stress under two tones, static and switching LO
* ---------------------------------------------------------------------------
* Two copies share one two-tone EMF: the fixture's with a static LO, and a
* second with the 29 GHz LO. The envelope peaks 1 ns in, so the run is 2.5 ns.
.include fixture.sp

vsupply vcc 0 {vdd}

* 29.5 and 30.5 GHz, -25 dBm available each: 35.57 mV peak EMF each
vtone_low  source mid sin(0 35.57m 29.5G)
vtone_high mid    0   sin(0 35.57m 30.5G)
rsource source rfin 50

* static LO for the fixture's copy
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

* switching copy: 29 GHz LO, 0 to vlo, 4 ps edges, through 50 ohm
xref_sw iref_sw reference_source
rsource_sw source rfin_sw 50
xsw rfin_sw outp_sw outn_sw iref_sw vcc 0 enakora
xquad_sw outp_sw outn_sw lop_sw lon_sw ifp_sw ifn_sw 0 mixer_quad
vlo_p_sw lo_p_sw 0 pulse(0 {vlo} 0 4p 4p {0.5/29e9 - 4p} {1/29e9})
vlo_n_sw lo_n_sw 0 pulse({vlo} 0 0 4p 4p {0.5/29e9 - 4p} {1/29e9})
rlo_p_sw lo_p_sw lop_sw 50
rlo_n_sw lo_n_sw lon_sw 50

.control
tran 0.5p 2.5n 0 0.5p
set filetype=binary
write twotone.raw
.endc
.end
