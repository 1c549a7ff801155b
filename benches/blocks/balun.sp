balun_core and mixer_quad block bench
* ---------------------------------------------------------------------------
* balun.sp: balun_core into mixer_quad, stand-in LNA and bias
* ---------------------------------------------------------------------------
.include ../../cells/coil.spice
.include ../../cells/balun_core.spice
.include ../../cells/mixer_quad.spice

.param lload=400p ldeg=160p
.param losw=0 arf=0 kick=0
.param tlo={1/29e9} tedge=4p

* supply
vcc    vcc   0     {vdd}

* LNA stand-in: 200 ohm output, ideal DC feed
vsrc   src   0     dc 0 ac 1 sin(0 {arf} 30e9)
csrc   src   src1  10n
rsrc   src1  c2    200 noisy=0
lfeed  vcc   c2    100n

* vbb stand-in: Vbe at Q3's current density plus 0.65 V
ivb    vcc   vbd   0.34m
xqb    vbd   vbd   vbo   0 npn13G2 Nx=1
vbo    vbo   0     0.65
cvb    vbd   0     10p
rvb    vbd   vbb   1

* tail reference stand-in
iref   vcc   itail 0.55m

* kicks: 1 ps current pulses at c2 and vbb (20x there, behind 10 pF)
ikc    0     c2    dc 0 pulse(0 {kick} 20p 0.5p 0.5p 1p 10)
ikb    0     vbb   dc 0 pulse(0 {20*kick} 620p 0.5p 0.5p 1p 10)

* load and degeneration coils, with current sensing
vslp   vcc   vlp   0
vsln   vcc   vln   0
xllp   vlp   llp   coil l={lload}
xlln   vln   lln   coil l={lload}
vsdp   degp  dgp   0
vsdn   degn  dgn   0
xldp   dgp   tail  coil l={ldeg}
xldn   dgn   tail  coil l={ldeg}

* core, 15 pH ground return as in the top cell
xdut   c2 llp lln degp degn tail vbb itail outp outn gc balun_core
lgnd   gc    0     15p

* quad: LO through 50 ohm, static unless losw=1
rlop   lop   lopd  50
vlop   lopd  0     dc {vlo} pulse({vlo*(1-losw)} {vlo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlon   lon   lond  50
vlon   lond  0     dc 0 pulse({vlo*losw} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
xquad  outp outn lop lon ifp ifn 0 mixer_quad

* Ron probe: a second quad, 10 uA into an on switch
rlopr  loprb lopd  50
rlonr  lonrb lond  50
iron   0     outpr 10u
xqron  outpr outnr loprb lonrb ifpr ifnr 0 mixer_quad

* output impedance probe: a second core with no quad
vslpz  vcc   vlpz  0
xllpz  vlpz  llpz  coil l={lload}
xllnz  vcc   llnz  coil l={lload}
xldpz  degpz tailz coil l={ldeg}
xldnz  degnz tailz coil l={ldeg}
csrcz  0     src1z 10n
rsrcz  src1z c2z   200 noisy=0
lfeedz vcc   c2z   100n
irefz  vcc   itailz 0.55m
xz     c2z llpz llnz degpz degnz tailz vbb itailz outpz outnz gcz balun_core
lgndz  gcz   0     15p
izp    0     outpz dc 0 ac 0
izn    0     outnz dc 0 ac 0
izi    0     c2z   dc 0 ac 0
rzp    outpz 0     1meg
rzn    outnz 0     1meg

.control
set noaskquit

* operating point
op
let ic3 = i(vslp)
let ic4 = i(vsln)
let itl = i(vsdp) + i(vsdn)
let vce3 = v(xdut.c3) - v(degp)
let vce4 = v(xdut.c4) - v(degn)
let vce5 = v(tail) - v(xdut.e5)
let vbc3 = v(xdut.b3) - v(xdut.c3)
let vrl = v(llp) - v(xdut.c3)
let vgson = v(lop) - v(ifp)
let ron = (v(outpr) - v(ifpr)) / 10e-6
let itail_ma = itl*1e3
let ic_q3_ma = ic3*1e3
let ic_q4_ma = ic4*1e3
let iref_ma = 0.55
echo "itail_ma = $&itail_ma"
echo "ic_q3_ma = $&ic_q3_ma"
echo "ic_q4_ma = $&ic_q4_ma"
echo "vce_q3_v = $&vce3"
echo "vce_q4_v = $&vce4"
echo "vce_q5_v = $&vce5"
echo "vbc_q3_v = $&vbc3"
echo "vrl_v = $&vrl"
echo "vtail_v = $&v(tail)"
echo "vbb_v = $&v(vbb)"
echo "vitail_v = $&v(itail)"
echo "vgs_on_v = $&vgson"
echo "ron_ohm = $&ron"

* band: Q3's base to outp - outn, static LO
ac lin 51 27.5e9 32.5e9
let hb = (v(outp) - v(outn)) / v(xdut.b3)
let gdb = db(hb)
let perr = abs(180 - abs(180/pi*ph(v(outp)/v(outn))))
let imb = abs(db(v(outp)/v(outn)))
meas ac gain_db min gdb
meas ac gain_max_db max gdb
meas ac phase_err_deg max perr
meas ac imbalance_db max imb

* noise at 30 GHz, referred to Q3's base
ac lin 1 30e9 30e9
let h30 = abs((v(outp) - v(outn)) / v(xdut.b3))
let gain30_db = db(h30)
echo "gain30_db = $&gain30_db"
set h30v = $&h30
noise v(outp,outn) vsrc lin 1 30e9 30e9
let vn_in_nv = onoise_spectrum / $h30v * 1e9
echo "vn_in_nv = $&vn_in_nv"

* real parts looking back into the core, 1 to 150 GHz
alter izp acmag = 1
ac dec 40 1e9 150e9
let zrp = real(v(outpz))
meas ac zre_outp_ohm min zrp
alter izn acmag = 1
ac dec 40 1e9 150e9
let zrc = real(v(outpz))
meas ac zre_outcm_ohm min zrc
alter izp acmag = 0
ac dec 40 1e9 150e9
let zrn = real(v(outnz))
meas ac zre_outn_ohm min zrn
alter izn acmag = 0
alter izi acmag = 1
ac dec 40 1e9 150e9
let zri = real(v(c2z))
meas ac zre_in_ohm min zri
alter izi acmag = 0

* kick: 1 ps pulses into c2 at 20 ps and vbb at 620 ps, static LO
* Ringing is judged on the slopes, so the slow settling of the base feeds does not count.
save v(outp) v(outn) v(tail)
alterparam kick=1m
reset
tran 0.2p 1.2n 0 0.5p
linearize v(outp) v(outn) v(tail)
let sd = abs(deriv(v(outp) - v(outn)))
let sm = abs(deriv(v(tail)))
meas tran d1 max sd from=20p to=120p
meas tran d1l max sd from=320p to=600p
meas tran m1 max sm from=20p to=120p
meas tran m1l max sm from=320p to=600p
meas tran d2 max sd from=620p to=720p
meas tran d2l max sd from=920p to=1200p
meas tran m2 max sm from=620p to=720p
meas tran m2l max sm from=920p to=1200p
let rr = vector(4)
let rr[0] = d1l/d1
let rr[1] = m1l/m1
let rr[2] = d2l/d2
let rr[3] = m2l/m2
let ring_ratio = maximum(rr)
echo "ring_ratio = $&ring_ratio"

* switching LO at 29 GHz, 30 GHz tone, one whole 1 ns beat after 0.5 ns
alterparam kick=0
alterparam losw=1
alterparam arf=20m
reset
tran 0.25p 1.5n 0.5n 0.5p
linearize v(outp) v(outn) v(xdut.b3)
let vd = v(outp) - v(outn)
let vb = v(xdut.b3)
let wt = 2*pi*30e9*time
let dre = mean(vd*cos(wt))
let dim = mean(vd*sin(wt))
let bre = mean(vb*cos(wt))
let bim = mean(vb*sin(wt))
let gsw = sqrt((dre^2 + dim^2)/(bre^2 + bim^2))
let gain_db_switching = db(gsw)
let vb30_mv = 2e3*sqrt(bre^2 + bim^2)
echo "vb30_mv = $&vb30_mv"
echo "gain_db_switching = $&gain_db_switching"
.endc
.end
