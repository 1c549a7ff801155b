* ---------------------------------------------------------------------------
* twotone_record.sp: the two-tone record, the whole circuit at -41 and -35 dBm
* ---------------------------------------------------------------------------
* The fixture's IP and quad, static LO, so the intercept is the RF path's into
* the quad's input. Tones at 29.5 and 30.5 GHz, -41 then -35 dBm each: both
* under the onset of IM3 near -28 dBm per tone (Enakora design failures,
* section 7). Each run is 6 ns and is read from 2 to 6 ns, four whole beats
* and whole periods of every tone and product. Step and tolerances are the
* twotone bench's low-level ones (0.1 ps, reltol 1e-6; ibid., 7.3).
* Run by make twotone-record through records/record.toml, not by CI.
.include fixture.sp

* available power per tone, dBm, and its peak EMF
.param tone=-41
.param emf={sqrt(0.4*10**(tone/10))}

vsupply vcc 0 {vdd}

* tones at 29.5 and 30.5 GHz
vtone_low  source mid sin(0 {emf} 29.5G)
vtone_high mid    0   sin(0 {emf} 30.5G)
rsource source rfin 50

* static LO
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

.control
set num_threads=1
set filetype=binary

* -41 dBm
option reltol=1e-6 vntol=1e-9 abstol=1e-14
save v(source) v(outp) v(outn)
tran 0.1p 6n 0 0.1p
write twotone_record_low.raw v(source) v(outp) v(outn)

* -35 dBm
alterparam tone=-35
reset
option reltol=1e-6 vntol=1e-9 abstol=1e-14
save v(source) v(outp) v(outn)
tran 0.1p 6n 0 0.1p
write twotone_record_high.raw v(source) v(outp) v(outn)
.endc
.end
