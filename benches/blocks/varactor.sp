varactor candidates, anti-series stacks and cap_mixer block bench
* ---------------------------------------------------------------------------
* varactor.sp: varactor choice and the capacitive mixer's own figures
* ---------------------------------------------------------------------------
* 1. C(V) at 1 GHz and Q at 30 GHz of each kit candidate, one gate or junction,
*    over a bias index k = 0..20: sg13_hv_svaricap G1 to its well (well above
*    gate, -2 to +2 V), sg13_lv_nmos gate to tied source and drain at 0.7 V
*    (Vgs -0.6 to +1.3 V), npn13G2 base to collector, emitter on the base
*    (Vcb 0 to 1.5 V, the Vce rating). varactor_post.py fits C = K / (phi + V)^n.
* 2. Each candidate as an anti-series stack pair: two stacks fed in antiphase
*    into one IF node, as cap_mixer's xs1 and xs2 are, each tap through its
*    1 kohm resistor, with cap_mixer's IF load, LO coupling and end bias. The
*    sg13_lv_nmos pair is cap_mixer's own cap_stack, cap_bias and cap_ifload;
*    the other two hold the same resistor and load, with ideal bias.
*    An AC run at the bias point gives the tap's linear division at 30 GHz;
*    transients give conversion gain and two-tone intercept.
* 3. cap_mixer itself, from the same sources.
* Sources: two tones at 30.0 and 30.2 GHz from an ideal 100 ohm differential
* source (50 ohm a side, DC-blocked by ideal 10 pF), at -13 and -8 dBm
* available per tone (param tone); the LO at 29 GHz, +6 dBm available from
* 50 ohm on each side, the most the specification allows. IF tones fall at 1.0
* and 1.2 GHz and the products at 0.8 and 1.4 GHz: 3 to 8 ns holds whole
* periods of all, after 3 ns for the IF nodes to settle (20 kohm against about
* 100 fF). Step 0.1 ps, tight tolerances, as the IM3 sits 60 to 70 dB under
* the IF tones.
.include ../../cells/cap_mixer.spice

.param k=0 tone=-13 lodbm=6
.param emf={sqrt(0.8*10**(tone/10))}
.param elo={sqrt(0.4*10**(lodbm/10))}

vsupply vcc 0 {vdd}

* ---------------------------------------------------------------------------
* 1. C(V) probes
* ---------------------------------------------------------------------------
vsvg   svg   0     dc 0 ac 1
vsvw   svw   0     dc {-2+0.2*k}
xsv    svg   svw   svw   0 sg13_hv_svaricap w=3.74u l=0.3u Nx=4
vmng   mng   0     dc {0.7-0.6+0.095*k} ac 1
vmns   mns   0     dc 0.7
xmn    mns   mng   mns   0 sg13_lv_nmos w=7u l=0.3u ng=4
vbcb   bcb   0     dc 0 ac 1
vbcc   bcc   0     dc {0.075*k}
xbc    bcc   bcb   bcb   0 npn13G2 Nx=10

* ---------------------------------------------------------------------------
* sources for the stacks and the mixer
* ---------------------------------------------------------------------------
* two tones: emp - emn is the differential EMF, each tone emf peak
vtp1   emp1  0     sin(0 {emf/2} 30.0G) ac 0.5
vtp2   emp   emp1  sin(0 {emf/2} 30.2G)
vtn1   emn1  0     sin(0 {-emf/2} 30.0G) ac 0.5 180
vtn2   emn   emn1  sin(0 {-emf/2} 30.2G)
* LO: lep and len, each +6 dBm available behind 50 ohm
vlop   lep   0     sin(0 {elo} 29G)
vlon   len   0     sin(0 {-elo} 29G)

* ---------------------------------------------------------------------------
* 2. stack pairs
* ---------------------------------------------------------------------------
* sg13_hv_svaricap: one device is a stack, its well the tap
.subckt svaricap_stack a b tap out gnd
xv     a     tap   b     gnd sg13_hv_svaricap w=3.74u l=0.3u Nx=4
xrs    tap   out   gnd rppd w=1u l=3.6u b=0
.ends svaricap_stack

* npn13G2 base-collector: bases and emitters as the tap, collectors as the ends
.subckt bc_stack a b tap out gnd
xqa    a     tap   tap   gnd npn13G2 Nx=10
xqb    b     tap   tap   gnd npn13G2 Nx=10
xrs    tap   out   gnd rppd w=1u l=3.6u b=0
.ends bc_stack

* the chosen device, as drawn: cap_mixer's own stack, bias and IF load
xmbias vcc   mvg   mve   0 cap_bias
rmsp   emp   msp   50
rmsn   emn   msn   50
cmsp   msp   mrfp  10p
cmsn   msn   mrfn  10p
rmlp   lep   mlop  50
rmln   len   mlon  50
xmclp  mlop  mlo1  cap_cmim w=20u l=20u
xmcln  mlon  mlo2  cap_cmim w=20u l=20u
xmbrp  mrfp  mve   0 rhigh w=0.5u l=4u b=0
xmbrn  mrfn  mve   0 rhigh w=0.5u l=4u b=0
xmblp  mlo1  mve   0 rhigh w=0.5u l=4u b=0
xmbln  mlo2  mve   0 rhigh w=0.5u l=4u b=0
xmsa   mrfp  mlo1  mt1   mif   0 cap_stack
xmsb   mrfn  mlo2  mt2   mif   0 cap_stack
xml    mif   mvg   0 cap_ifload

* sg13_hv_svaricap pair: gates at 0.7 V, well 0.5 V above, mid-depletion
vsvgb  svgb  0     dc 1.2
vsveb  sveb  0     dc 0.7
rssp   emp   ssp   50
rssn   emn   ssn   50
cssp   ssp   srfp  10p
cssn   ssn   srfn  10p
rslp   lep   slop  50
rsln   len   slon  50
xsclp  slop  slo1  cap_cmim w=20u l=20u
xscln  slon  slo2  cap_cmim w=20u l=20u
xsbrp  srfp  sveb  0 rhigh w=0.5u l=4u b=0
xsbrn  srfn  sveb  0 rhigh w=0.5u l=4u b=0
xsblp  slo1  sveb  0 rhigh w=0.5u l=4u b=0
xsbln  slo2  sveb  0 rhigh w=0.5u l=4u b=0
xssa   srfp  slo1  st1   sif   0 svaricap_stack
xssb   srfn  slo2  st2   sif   0 svaricap_stack
xsl    sif   svgb  0 cap_ifload

* npn13G2 base-collector pair: collectors at 1.3 V, bases 0.75 V below, so
* that Vce = Vcb stays under 1.5 V with the LO's 0.6 V on each junction
vbcgb  bcgb  0     dc 0.55
vbceb  bceb  0     dc 1.3
rbsp   emp   bsp   50
rbsn   emn   bsn   50
cbsp   bsp   brfp  10p
cbsn   bsn   brfn  10p
rblp   lep   blop  50
rbln   len   blon  50
xbclp  blop  blo1  cap_cmim w=20u l=20u
xbcln  blon  blo2  cap_cmim w=20u l=20u
xbbrp  brfp  bceb  0 rhigh w=0.5u l=4u b=0
xbbrn  brfn  bceb  0 rhigh w=0.5u l=4u b=0
xbblp  blo1  bceb  0 rhigh w=0.5u l=4u b=0
xbbln  blo2  bceb  0 rhigh w=0.5u l=4u b=0
xbsa   brfp  blo1  bt1   bif   0 bc_stack
xbsb   brfn  blo2  bt2   bif   0 bc_stack
xbl    bif   bcgb  0 cap_ifload

* ---------------------------------------------------------------------------
* 3. the mixer
* ---------------------------------------------------------------------------
rxsp   emp   xsp   50
rxsn   emn   xsn   50
cxsp   xsp   rfp   10p
cxsn   xsn   rfn   10p
rxlp   lep   lop   50
rxln   len   lon   50
xmix   rfp   rfn   lop   lon   ifp   ifn   vcc   0 cap_mixer

.control
set num_threads=1
set filetype=binary

* 1. C(V): 1 to 30 GHz at each bias index, appended to one table
let kk = 0
set appendwrite
while kk < 20.5
  alterparam k = $&kk
  reset
  ac lin 30 1e9 30e9
  let index = kk + 0*real(frequency)
  let ysv = -i(vsvg)
  let ymn = -i(vmng)
  let ysd = i(vmns)
  let ybc = -i(vbcb)
  wrdata varactor_cv.dat index ysv ymn ysd ybc
  let kk = kk + 1
end
unset appendwrite

* 2. tap division at the bias point, RF differential, LO sources static
alterparam k = 0
reset
ac lin 30 1e9 30e9
wrdata varactor_div.dat v(mrfp) v(mlo1) v(mt1) v(srfp) v(slo1) v(st1) v(brfp) v(blo1) v(bt1)

* 2 and 3. two-tone transients at -13 and -8 dBm a tone
option reltol=1e-6 vntol=1e-9 abstol=1e-14
alterparam tone = -13
reset
save v(emp) v(emn) v(lep) v(len) v(mif) v(sif) v(bif) v(ifp) v(ifn)
+ v(mrfp) v(mlo1) v(mt1) v(srfp) v(slo1) v(st1) v(brfp) v(blo1) v(bt1) v(brfn) v(blo2) v(bt2)
+ v(rfp) v(rfn) v(lop) v(lon) v(xmix.lo1) v(xmix.lo2) v(xmix.t1) v(xmix.t2) v(xmix.t3) v(xmix.t4)
tran 0.1p 8n 0 0.1p
write varactor_low.raw
alterparam tone = -8
reset
save v(emp) v(emn) v(lep) v(len) v(mif) v(sif) v(bif) v(ifp) v(ifn)
+ v(mrfp) v(mlo1) v(mt1) v(srfp) v(slo1) v(st1) v(brfp) v(blo1) v(bt1) v(brfn) v(blo2) v(bt2)
+ v(rfp) v(rfn) v(lop) v(lon) v(xmix.lo1) v(xmix.lo2) v(xmix.t1) v(xmix.t2) v(xmix.t3) v(xmix.t4)
tran 0.1p 8n 0 0.1p
write varactor_high.raw
.endc
.end
