* ---------------------------------------------------------------------------
* circuit_ac.sp: the extracted circuit's small-signal figures for the model's fit
* ---------------------------------------------------------------------------
* Four copies of the IP share the supply, each with its own reference:
*   a: the fixture's load, the quad with a static LO: S11, gains to c2 and out,
*      and the power into the quad
*   b: both outputs shorted: the Norton currents against the voltage at c2
*   c, d: 1 A into one output, the other shorted, the input on 50 ohm: Zout, and
*         the current in the short, for the cross admittance
* The outputs are AC-coupled in the core, so a 0 V short leaves the bias as it is
* and a 1 Gohm tie only gives an injected node its DC path.
.include ../parts.sp

vsupply vcc 0 {vdd}
xen en enable_drive

* a: the fixture
xref_a iref_a reference_source
xa rfin_a outp_a outn_a iref_a en vcc 0 enakora
* ammeters into the quad, for the power that it takes
vin_p_a outp_a qp_a 0
vin_n_a outn_a qn_a 0
xquad_a qp_a qn_a lop_a lon_a ifp_a ifn_a 0 mixer_quad
rlo_p_a lo_p_a lop_a 50
rlo_n_a lo_n_a lon_a 50
vlo_p_a lo_p_a 0 {vlo}
vlo_n_a lo_n_a 0 0
vsource_a source_a 0 dc 0 ac 1
rsource_a source_a rfin_a 50

* b: outputs shorted
xref_b iref_b reference_source
xb rfin_b outp_b outn_b iref_b en vcc 0 enakora
vshort_p_b outp_b 0 0
vshort_n_b outn_b 0 0
vsource_b source_b 0 dc 0 ac 1
rsource_b source_b rfin_b 50

* c: Zout at outp
xref_c iref_c reference_source
xc rfin_c outp_c outn_c iref_c en vcc 0 enakora
rsource_c rfin_c 0 50
iinject_c 0 outp_c dc 0 ac 1
rtie_c outp_c 0 1g
vshort_n_c outn_c 0 0

* d: Zout at outn
xref_d iref_d reference_source
xd rfin_d outp_d outn_d iref_d en vcc 0 enakora
rsource_d rfin_d 0 50
iinject_d 0 outn_d dc 0 ac 1
rtie_d outn_d 0 1g
vshort_p_d outp_d 0 0

.control
set num_threads=1
* the band, for S11 and the gains
ac lin 51 27.5G 32.5G
wrdata circuit_band.dat v(rfin_a) v(xa.xbody.c2) v(outp_a) v(outn_a) v(rfin_b) v(xb.xbody.c2) i(vshort_p_b) i(vshort_n_b)
wrdata circuit_cross.dat v(outp_c) i(vshort_n_c) v(outn_d) i(vshort_p_d)
wrdata circuit_load.dat i(vin_p_a) i(vin_n_a)
* 1 to 100 GHz, for the output impedance, whose LO images reach past the band
ac dec 40 1G 100G
wrdata circuit_zout.dat v(outp_c) v(outn_d)
.endc
.end
