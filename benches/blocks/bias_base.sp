base_block: bias_base_loop with its loop closed, Q1 and iaux stand-ins
* ---------------------------------------------------------------------------
* bias_base.sp: unit current out of iaux per delivered reference current
* ---------------------------------------------------------------------------
.include ../../cells/bias_base.spice

* supply ramps 0 to vdd in 1 us; enable held on from the 1.2 V supply
vcc vcc 0 pwl(0 0 1u {vdd})
ven enx 0 {vlo}
ren enx en 1k

* reference: 100 uA from 100 kohm || 1 pF, an ammeter at the pin
isrc 0 nsrc {iref}
rsrc nsrc 0 100k
csrc nsrc 0 1p
vmref nsrc iref 0

* block, loop closed at the mirror gates
xdut iref en vb1 iaux vcc 0 w1 w1 bias_base_loop

* Q1 stand-in, collector held at 1.0 V
xrfeed vb1 b1 0 rppd w=0.5u l=9u b=0
xq1 c1 b1 0 0 npn13G2 Nx=8
vc1 c1 0 1.0

* iaux load from vcc
xraux vcc naux 0 rppd w=2u l=398.8u b=0      $ 51.7 kohm: 0.6 V at 11.6 uA
vmaux naux iaux 0

* no DC path for many nodes while vcc is at 0 V: 1 Tohm to each
.options rshunt=1e12

.control
tran 10n 10u 0 20n

* figures from the last 1 us
meas tran idel avg vmref#branch from=9u to=10u
meas tran iauxm avg vmaux#branch from=9u to=10u
meas tran ic1 avg vc1#branch from=9u to=10u
meas tran vb1_m avg v(vb1) from=9u to=10u
meas tran vaux_m avg v(iaux) from=9u to=10u

let iref_delivered_ua = idel*1e6
let iaux_ua = iauxm*1e6
let iaux_ratio = iauxm/idel
let ic_q1_ma = -ic1*1e3
echo "iref_delivered_ua = $&iref_delivered_ua"
echo "iaux_ua = $&iaux_ua"
echo "iaux_ratio = $&iaux_ratio"
echo "ic_q1_ma = $&ic_q1_ma"
echo "vb1_v = $&vb1_m"
echo "vaux_v = $&vaux_m"
.endc
.end
