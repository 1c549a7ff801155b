* ---------------------------------------------------------------------------
* twotone_record_model.sp: the two-tone record's model side, at -41 and -35 dBm
* ---------------------------------------------------------------------------
* The behavioural model in the IP's place, with the same 50 ohm source, tones
* and windows as twotone_record.sp, into the linear load that the model bench
* reads its intercept on: 100 ohm from each output to ground, near the quad's
* on-resistance. The model's third-order term was fitted on the circuit driving
* the quad, so it already holds the quad's own distortion; into the quad again
* it read -7.89 dBm against -5.61 dBm into the resistors (the model bench's tt
* card of 2026-12-21, its -30 dBm two-tone deck rerun with the quad in place). The tones' output levels into the two loads differ
* by 0.05 dB, so the spectra still compare. The model has no supply or
* reference pin, so vcc and the reference source are left out. make twotone-record copies the model
* bench's card and compiled model from its tt run into build/records/model/
* before this runs. Tolerances as the model's own two-tone runs need.
.include $ROOT/build/records/model/model.card

* available power per tone, dBm, and its peak EMF
.param tone=-41
.param emf={sqrt(0.4*10**(tone/10))}

* tones at 29.5 and 30.5 GHz
vtone_low  source mid sin(0 {emf} 29.5G)
vtone_high mid    0   sin(0 {emf} 30.5G)
rsource source rfin 50

* the model
nmodel rfin outp outn enakora_fit

* load: linear, as the model bench's two-tone run
rload_p outp 0 100
rload_n outn 0 100

.control
set num_threads=1
set filetype=binary
pre_osdi $ROOT/build/records/model/enakora.osdi

* -41 dBm
option reltol=1e-6 vntol=1e-12 abstol=1e-15
save v(source) v(outp) v(outn)
tran 0.1p 6n 0 0.1p
write twotone_record_low.raw v(source) v(outp) v(outn)

* -35 dBm
alterparam tone=-35
reset
option reltol=1e-6 vntol=1e-12 abstol=1e-15
save v(source) v(outp) v(outn)
tran 0.1p 6n 0 0.1p
write twotone_record_high.raw v(source) v(outp) v(outn)
.endc
.end
