varactor candidates, anti-series stacks and cap_mixer block bench
* ---------------------------------------------------------------------------
* varactor.sp: varactor choice and the capacitive mixer's own figures
* ---------------------------------------------------------------------------
* 1. C(V) at 1 GHz and Q at 30 GHz of each kit candidate, one gate or junction,
*    over a bias index k = 0..20: sg13_hv_svaricap G1 to its well (well above
*    gate, -2 to +2 V, the well at 2 V so that its junction to the substrate
*    stays reverse biased), sg13_lv_nmos gate to tied source and drain at 0.7 V
*    (Vgs -0.6 to +1.3 V), npn13G2 base to collector, emitter on the base
*    (Vcb 0 to 1.5 V, the Vce rating; the base at 0.55 V, as in its stack pair:
*    with every terminal at 0 V its operating point failed at fast_hot).
*    varactor_post.py fits C = K / (phi + V)^n. The AC division and the
*    transients hold the probes at mid-sweep (k = 10).
* 2. Each candidate as an anti-series stack pair: two stacks fed in antiphase
*    into one IF node, as cap_mixer's xs1 and xs2 are, each tap through its
*    1 kohm resistor, with cap_mixer's IF load, LO coupling and end bias. The
*    sg13_lv_nmos pair is cap_mixer's own cap_stack, cap_bias and cap_ifload;
*    the other two hold the same resistor and load, with ideal bias. Sizes
*    give each about 17 fF a varactor at its bias.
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
vsvg   svg   0     dc {4-0.2*k} ac 1
vsvw   svw   0     dc 2
xsv    svg   svw   svw   0 sg13_hv_svaricap w=3.74u l=0.3u Nx=4
vmng   mng   0     dc {0.7-0.6+0.095*k} ac 1
vmns   mns   0     dc 0.7
xmn    mns   mng   mns   0 sg13_lv_nmos w=7u l=0.3u ng=4
vbcb   bcb   0     dc 0.55 ac 1
vbcc   bcc   0     dc {0.55+0.075*k}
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
* A pair: two stacks into one IF node, RF from emp and emn through 50 ohm and
* an ideal 10 pF block each, the LO from lep and len through 50 ohm and
* cap_mixer's coupling, the ends held by cap_mixer's end resistors. Each pair
* has a twin with its RF sources grounded: the pair's IF node less its twin's
* leaves out what the LO alone makes there (the squares of the LO and their
* settling, which cap_mixer cancels between its two IF nodes).

* the chosen device, as drawn: cap_mixer's own stack, bias and IF load
.subckt nmos_pair emp emn lep len if vcc gnd
xbias  vcc   vg    ve    gnd cap_bias
rsp    emp   sp    50
rsn    emn   sn    50
csp    sp    rfp   10p
csn    sn    rfn   10p
rlp    lep   lop   50
rln    len   lon   50
xclp   lop   lo1   cap_cmim w=20u l=20u
xcln   lon   lo2   cap_cmim w=20u l=20u
xbrp   rfp   ve    gnd rhigh w=0.5u l=4u b=0
xbrn   rfn   ve    gnd rhigh w=0.5u l=4u b=0
xblp   lo1   ve    gnd rhigh w=0.5u l=4u b=0
xbln   lo2   ve    gnd rhigh w=0.5u l=4u b=0
xsa    rfp   lo1   t1    if    gnd cap_stack
xsb    rfn   lo2   t2    if    gnd cap_stack
xl     if    vg    gnd cap_ifload
.ends nmos_pair

* sg13_hv_svaricap: one device is a stack, its well the tap; gates at 0.7 V,
* the well 0.5 V above them, mid-depletion
.subckt svaricap_stack a b tap out gnd
xv     a     tap   b     gnd sg13_hv_svaricap w=3.74u l=0.3u Nx=4
xrs    tap   out   gnd rppd w=1u l=3.6u b=0
.ends svaricap_stack

.subckt svaricap_pair emp emn lep len if vcc gnd
vg     vg    gnd   dc 1.2
ve     ve    gnd   dc 0.7
rsp    emp   sp    50
rsn    emn   sn    50
csp    sp    rfp   10p
csn    sn    rfn   10p
rlp    lep   lop   50
rln    len   lon   50
xclp   lop   lo1   cap_cmim w=20u l=20u
xcln   lon   lo2   cap_cmim w=20u l=20u
xbrp   rfp   ve    gnd rhigh w=0.5u l=4u b=0
xbrn   rfn   ve    gnd rhigh w=0.5u l=4u b=0
xblp   lo1   ve    gnd rhigh w=0.5u l=4u b=0
xbln   lo2   ve    gnd rhigh w=0.5u l=4u b=0
xsa    rfp   lo1   t1    if    gnd svaricap_stack
xsb    rfn   lo2   t2    if    gnd svaricap_stack
xl     if    vg    gnd cap_ifload
.ends svaricap_pair

* npn13G2 base-collector: bases and emitters as the tap, collectors as the
* ends at 1.15 V, the bases 0.6 V below, so that Vce = Vcb stays under 1.5 V
* with the LO and the tones on each junction (0.75 V below read 1.56 V)
.subckt bc_stack a b tap out gnd
xqa    a     tap   tap   gnd npn13G2 Nx=10
xqb    b     tap   tap   gnd npn13G2 Nx=10
xrs    tap   out   gnd rppd w=1u l=3.6u b=0
.ends bc_stack

.subckt bc_pair emp emn lep len if vcc gnd
vg     vg    gnd   dc 0.55
ve     ve    gnd   dc 1.15
rsp    emp   sp    50
rsn    emn   sn    50
csp    sp    rfp   10p
csn    sn    rfn   10p
rlp    lep   lop   50
rln    len   lon   50
xclp   lop   lo1   cap_cmim w=20u l=20u
xcln   lon   lo2   cap_cmim w=20u l=20u
xbrp   rfp   ve    gnd rhigh w=0.5u l=4u b=0
xbrn   rfn   ve    gnd rhigh w=0.5u l=4u b=0
xblp   lo1   ve    gnd rhigh w=0.5u l=4u b=0
xbln   lo2   ve    gnd rhigh w=0.5u l=4u b=0
xsa    rfp   lo1   t1    if    gnd bc_stack
xsb    rfn   lo2   t2    if    gnd bc_stack
xl     if    vg    gnd cap_ifload
.ends bc_pair

xnp    emp   emn   lep   len   nif   vcc   0 nmos_pair
xnt    0     0     lep   len   ntif  vcc   0 nmos_pair
xsp    emp   emn   lep   len   sif   vcc   0 svaricap_pair
xst    0     0     lep   len   stif  vcc   0 svaricap_pair
xbp    emp   emn   lep   len   bif   vcc   0 bc_pair
xbt    0     0     lep   len   btif  vcc   0 bc_pair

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
alterparam k = 10
reset
ac lin 30 1e9 30e9
wrdata varactor_div.dat v(xnp.rfp) v(xnp.lo1) v(xnp.t1) v(xsp.rfp) v(xsp.lo1) v(xsp.t1) v(xbp.rfp) v(xbp.lo1) v(xbp.t1)

* 2 and 3. two-tone transients at -13 and -8 dBm a tone
option reltol=1e-6 vntol=1e-9 abstol=1e-14
alterparam k = 10
alterparam tone = -13
reset
save v(emp) v(emn) v(lep) v(len) v(ifp) v(ifn) v(nif) v(ntif) v(sif) v(stif) v(bif) v(btif)
+ v(xnp.rfp) v(xnp.lo1) v(xnp.t1) v(xsp.rfp) v(xsp.lo1) v(xsp.t1)
+ v(xbp.rfp) v(xbp.lo1) v(xbp.t1) v(xbp.rfn) v(xbp.lo2) v(xbp.t2)
+ v(rfp) v(rfn) v(lop) v(lon) v(xmix.lo1) v(xmix.lo2) v(xmix.t1) v(xmix.t2) v(xmix.t3) v(xmix.t4)
tran 0.1p 8n 0 0.1p
write varactor_low.raw
alterparam k = 10
alterparam tone = -8
reset
save v(emp) v(emn) v(lep) v(len) v(ifp) v(ifn) v(nif) v(ntif) v(sif) v(stif) v(bif) v(btif)
+ v(xnp.rfp) v(xnp.lo1) v(xnp.t1) v(xsp.rfp) v(xsp.lo1) v(xsp.t1)
+ v(xbp.rfp) v(xbp.lo1) v(xbp.t1) v(xbp.rfn) v(xbp.lo2) v(xbp.t2)
+ v(rfp) v(rfn) v(lop) v(lon) v(xmix.lo1) v(xmix.lo2) v(xmix.t1) v(xmix.t2) v(xmix.t3) v(xmix.t4)
tran 0.1p 8n 0 0.1p
write varactor_high.raw
.endc
.end
