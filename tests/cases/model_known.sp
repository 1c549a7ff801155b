* ---------------------------------------------------------------------------
* model_known.sp: model/enakora.va with known parameters, for
* tests/test_model_fit.py. The test writes card.sp (.model em and emq
* enakora_model) and enakora.osdi into the run folder.
* Every instance is its own circuit, so none loads another's analysis.
* ---------------------------------------------------------------------------
.include card.sp
.options reltol=1e-6 vntol=1e-12 abstol=1e-15

* A: Zin, gains and the n/p ratio; rfin held by an ideal 1 V source,
*    outputs shorted by 0 V sources that carry the Norton currents
va  rfa 0 dc 0 ac 1
na  rfa opa ona em
vpa opa 0 0
vna ona 0 0

* E: as A with the model emq, whose p side lags
ve  rfe 0 dc 0 ac 1
ne  rfe ope one emq
vpe ope 0 0
vne one 0 0

* B: Zout and the cross admittances; rfin to ground through 50 ohm, 1 V on one
*    output, the other shorted (b: p driven, f: n driven)
rb  rfb 0 50 noisy=0
nb  rfb opb onb em
vpb opb 0 dc 0 ac 1
vnb onb 0 0
rf  rff 0 50 noisy=0
nf  rff opf onf em
vpf opf 0 0
vnf onf 0 dc 0 ac 1

* C: noise from an ideal source; D: from a noiseless 50 ohm source
vc  rfc 0 dc 0 ac 1
nc  rfc opc onc em
rpc opc 0 50 noisy=0
rnc onc 0 50 noisy=0
vd  sd 0 dc 0 ac 1
rd  sd rfd 50 noisy=0
nd  rfd opd ond em
rpd opd 0 50 noisy=0
rnd ond 0 50 noisy=0

* T1..T6: 30 GHz tone from 50 ohm at six EMF levels (peak), outputs shorted
v1  s1 0 dc 0 sin(0 5m 30g)
r1  s1 rf1 50 noisy=0
n1  rf1 op1 on1 em
vp1 op1 0 0
vn1 on1 0 0
v2  s2 0 dc 0 sin(0 10m 30g)
r2  s2 rf2 50 noisy=0
n2  rf2 op2 on2 em
vp2 op2 0 0
vn2 on2 0 0
v3  s3 0 dc 0 sin(0 20m 30g)
r3  s3 rf3 50 noisy=0
n3  rf3 op3 on3 em
vp3 op3 0 0
vn3 on3 0 0
v4  s4 0 dc 0 sin(0 40m 30g)
r4  s4 rf4 50 noisy=0
n4  rf4 op4 on4 em
vp4 op4 0 0
vn4 on4 0 0
v5  s5 0 dc 0 sin(0 60m 30g)
r5  s5 rf5 50 noisy=0
n5  rf5 op5 on5 em
vp5 op5 0 0
vn5 on5 0 0
v6  s6 0 dc 0 sin(0 80m 30g)
r6  s6 rf6 50 noisy=0
n6  rf6 op6 on6 em
vp6 op6 0 0
vn6 on6 0 0

.control
set num_threads=1
option numdgt=15
pre_osdi enakora.osdi
ac lin 51 27.5g 32.5g
wrdata band.dat i(va) i(vpa) i(vna) v(na#w) i(vpe) i(vne)
ac dec 20 1g 90g
wrdata zout.dat i(vpb) i(vnf) i(vnb) i(vpf)
noise v(opc) vc lin 6 27.5g 32.5g
* the spectra are the plot before the integrated noise
setplot previous
wrdata noise_ideal.dat inoise_spectrum
noise v(opd) vd lin 6 27.5g 32.5g
setplot previous
wrdata noise_50.dat inoise_spectrum
save i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vn1)
tran 0.1p 0.5n 0 0.1p
wrdata tran.dat i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vn1)
.endc
.end
