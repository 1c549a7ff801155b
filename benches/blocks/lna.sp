lna_block: PSNIM cascode LNA into a stand-in balun input
* ---------------------------------------------------------------------------
* lna.sp: LNA block bench, 50 ohm source to Q3 base
* ---------------------------------------------------------------------------
.include ../../cells/coil.spice
.include ../../cells/lna_core.spice

* source, noiseless so that NF takes its noise at 290 K
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
iport1 0 rfin dc 0 ac 0

* core and its coils
xdut rfin lb_in b1 e1 c2 vb1 vcas gcore vcore lna_core
xlb lb_in b1 coil l=340p
xle e1 0 coil l=40p
xlc vlc c2 coil l=350p
xlg gcore 0 coil l=15p
iport2 0 c2 dc 0 ac 0

* supplies, split so that Q1's current is their sum with Q2's base current
vcore vcore 0 {vdd}
vlcs vlc 0 {vdd}
vvb1 vb1 0 0.86

* cascode base stand-in: vdd less a drop that grows with temperature
bvcas vcasx 0 v={vdd}-0.27-0.7m*(temper-27)
vcasm vcasx vcas 0

* balun input stand-in
xcc c2 b3 cap_cmim w=10u l=10u
xrb3 vbb3 b3 0 rppd w=0.5u l=3.6u b=0
vbb3 vbb3 0 1.55
xq3 c3 b3 e3 0 npn13G2 Nx=4
xre3 e3 e3s 0 rppd w=10u l=0.5u b=0
ve3 e3s 0 0.63
xce3 e3s 0 cap_cmim w=36.5u l=36.5u
xrc3 vq3 c3 0 rppd w=2u l=1.1u b=0
vq3 vq3 0 {vdd}

.control
set noaskquit

* base bias search for 5.0 mA in Q1
dc vvb1 0.70 1.00 0.0005
let ic1 = i(vcasm)-i(vcore)-i(vlcs)
meas dc vb1_set when ic1=5m
alter vvb1 dc = $&vb1_set

* operating point
op
let ic_q1 = (i(vcasm)-i(vcore)-i(vlcs))*1e3
let ib_q1 = -i(vvb1)*1e6
let ic_q3 = -i(vq3)*1e3
let vce_q1 = v(xdut.cm)-v(e1)
let vce_q2 = v(c2)-v(xdut.cm)
let vbc_q1 = v(b1)-v(xdut.cm)
let vbe_q1 = v(b1)-v(e1)
let vb1_v = v(vb1)
let vcas_v = v(vcas)
echo "ic_q1_ma = $&ic_q1"
echo "ib_q1_ua = $&ib_q1"
echo "vb1_v = $&vb1_v"
echo "vcas_v = $&vcas_v"
echo "vbe_q1_v = $&vbe_q1"
echo "vce_q1_v = $&vce_q1"
echo "vce_q2_v = $&vce_q2"
echo "vbc_q1_v = $&vbc_q1"
echo "ic_q3_ma = $&ic_q3"

* band: gain to Q3 base from Vs/2, input reflection
ac lin 21 27.5g 32.5g
let gain = db(2*v(b3))
let s11 = db(2*v(rfin)-1)
let gain_min = vecmin(gain)
let gain_30 = gain[10]
let s11_max = vecmax(s11)
let s11_30 = s11[10]
echo "gain_db = $&gain_min"
echo "gain_db_30g = $&gain_30"
echo "s11_db = $&s11_max"
echo "s11_db_30g = $&s11_30"

* band: noise figure, source EMF referred
noise v(b3) vs lin 21 27.5g 32.5g
setplot noise1
let nf = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf)
let nf_30 = nf[10]
echo "nf_db = $&nf_max"
echo "nf_db_30g = $&nf_30"

* stability, 1 to 60 GHz: open-circuit Z of the rfin to c2 two-port
* The stand-in load stays on c2 and the source resistor is lifted.
alter vs ac = 0
alter rs = 1e12
alter iport1 ac = 1
ac lin 119 1g 60g
let z11 = v(rfin)
let z21 = v(c2)
set zplot = $curplot
alter iport1 ac = 0
alter iport2 ac = 1
ac lin 119 1g 60g
let z12 = v(rfin)
let z22 = v(c2)
let zx = z12*{$zplot}.z21
let kz = (2*real({$zplot}.z11)*real(z22)-real(zx))/abs(zx)
let den = ({$zplot}.z11+50)*(z22+50)-zx
let sp11 = (({$zplot}.z11-50)*(z22+50)-zx)/den
let sp22 = (({$zplot}.z11+50)*(z22-50)-zx)/den
let sp12 = 100*z12/den
let sp21 = 100*{$zplot}.z21/den
let dlt = sp11*sp22-sp12*sp21
let mu = (1-abs(sp11)^2)/(abs(sp22-dlt*conj(sp11))+abs(sp12*sp21))
let k_min = vecmin(kz)
let mu_min = vecmin(mu)
let rin_min = vecmin(real({$zplot}.z11))
echo "k_min = $&k_min"
echo "mu_min = $&mu_min"
echo "re_zin_min_ohm = $&rin_min"

* output real part with the 50 ohm source back on
alter rs = 50
ac lin 119 1g 60g
let rout_min = vecmin(real(v(c2)))
echo "re_zout_min_ohm = $&rout_min"
.endc
.end
