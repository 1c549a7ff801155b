* ---------------------------------------------------------------------------
* switching.sp: 30 GHz gain with the switching LO, extracted circuit and model
* ---------------------------------------------------------------------------
* Two copies run in one transient, each as the function bench holds the IP: a
* -40 dBm tone from 50 ohm, its own quad, and the 29 GHz LO with 4 ps edges
* through 50 ohm. One copy is the extracted circuit, the other the model. No
* fit uses this level or this run.
.include ../parts.sp

vsupply vcc 0 {vdd}

* -40 dBm available at 30 GHz: 6.325 mV peak EMF, into each copy
vsource source 0 dc 0 sin(0 6.325m 30G)
rsource_c source rfin_c 50
rsource_m source rfin_m 50

* LO: 29 GHz, 0 to vlo, 4 ps edges, complementary
vlo_p lo_p 0 pulse(0 {vlo} 0 4p 4p {0.5/29e9 - 4p} {1/29e9})
vlo_n lo_n 0 pulse({vlo} 0 0 4p 4p {0.5/29e9 - 4p} {1/29e9})

* the extracted circuit
xref_c iref_c reference_source
xen en enable_drive
xdut rfin_c outp_c outn_c iref_c en vcc 0 enakora
xquad_c outp_c outn_c lop_c lon_c ifp_c ifn_c 0 mixer_quad
rlo_p_c lo_p lop_c 50
rlo_n_c lo_n lon_c 50

* the model
nmodel rfin_m outp_m outn_m enakora_fit
xquad_m outp_m outn_m lop_m lon_m ifp_m ifn_m 0 mixer_quad
rlo_p_m lo_p lop_m 50
rlo_n_m lo_n lon_m 50

.control
pre_osdi enakora.osdi
set num_threads=1
save v(source) v(outp_c) v(outn_c) v(outp_m) v(outn_m)
tran 0.2p 3n 0 0.5p
wrdata switching.dat v(source) v(outp_c) v(outn_c) v(outp_m) v(outn_m)
.endc
.end
