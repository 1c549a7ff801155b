bias_block: bias_base and bias_cascode with LNA and balun stand-ins

* ---------------------------------------------------------------------------
* bias.sp: power-up, operating point and loop gain of the bias blocks
* ---------------------------------------------------------------------------
.include ../../cells/bias_base.spice
.include ../../cells/bias_cascode.spice

* supplies, ramped 0 to vdd in 1 us; en held on from the 1.2 V supply
vccb vccb 0 pwl(0 0 1u {vdd})
vccc vccc 0 pwl(0 0 1u {vdd})
ven enx 0 {vlo}
ren enx en 1k

* reference: Norton source, 100 kohm || 1 pF
iref 0 nsrc {iref}
rsrc nsrc 0 100k
csrc nsrc 0 1p
vmref nsrc iref 0

* blocks
xbase iref en vb1 iaux vccb 0 bias_base
xcasc iaux en vcas vbb itail vccc 0 bias_cascode

* Q1 stand-in, collector held at 1.0 V
xrfeed vb1 b1 0 rppd w=0.5u l=9u b=0
xq1 c1 b1 0 0 npn13G2 Nx=8
vc1 c1 0 1.0

* Q2 stand-in, emitter pulled by a 5 mA sink
vmb2 vcas bq2 0
xq2 c2 bq2 e2 0 npn13G2 Nx=8
vc2 c2 0 {vdd-0.1}
be2 e2 0 i=5m*(1-exp(-max(v(e2),0)/0.05))

* Q3 and Q4 stand-ins
xrb3 vbb b3 0 rppd w=0.5u l=8u b=0
xrb4 vbb b4 0 rppd w=0.5u l=8u b=0
xq3 c34 b3 e3 0 npn13G2 Nx=4
xq4 c34 b4 e4 0 npn13G2 Nx=4
xre3 e3 et 0 rppd w=10u l=0.5u b=0
xre4 e4 et 0 rppd w=10u l=0.5u b=0
vc34 c34 0 {vdd-0.4}
itl et 0 5.5m

* tail-mirror reference stand-in
vmt itail itq 0
xqtd itq itq ntd 0 npn13G2 Nx=1
xrtd ntd 0 0 rppd w=2u l=2.31u b=0

* loop-gain copies: DC supply, loop opened at the mirror gates or pass gate
vccl vccl 0 {vdd}
irl 0 irefl {iref}
rsrcl irefl 0 100k
csrcl irefl 0 1p
xbasel irefl en vb1l iauxl vccl 0 w1l w1gl bias_base_loop
vinjb w1gl w1l dc 0 ac 1
xcascl iauxl en vcasl vbbl itaill vccl 0 g2l g2gl bias_cascode_loop
vinjc g2gl g2l dc 0 ac 0
xrfeedl vb1l b1l 0 rppd w=0.5u l=9u b=0
xq1l c1l b1l 0 0 npn13G2 Nx=8
vc1l c1l 0 1.0
xqtdl itaill itaill ntdl 0 npn13G2 Nx=1
xrtdl ntdl 0 0 rppd w=2u l=2.31u b=0
rvcasl vcasl 0 200k
rvbbl vbbl 0 80k

* no DC path for many nodes while the supply is at 0 V: a 1 Tohm shunt on every
* node and trtol=1, as the power bench has; without them the start failed at the
* crossing fast_cold_passives_worst (make crossings, 2026-12-22)
.options rshunt=1e12 trtol=1

.control
save vccb#branch vccc#branch vc1#branch vmt#branch vmb2#branch vmref#branch
+ iref vb1 b1 iaux vcas vbb itail e2 et c2 w1l w1gl g2l g2gl
tran 10n 15u

* figures from the last 1 us
meas tran ic_q1 avg vc1#branch from=14u to=15u
meas tran ibb avg vccb#branch from=14u to=15u
meas tran ibc avg vccc#branch from=14u to=15u
meas tran itl avg vmt#branch from=14u to=15u
meas tran ibq2 avg vmb2#branch from=14u to=15u
meas tran idel avg vmref#branch from=14u to=15u
meas tran vb1_m avg v(vb1) from=14u to=15u
meas tran vcas_m avg v(vcas) from=14u to=15u
meas tran vbb_m avg v(vbb) from=14u to=15u
meas tran iaux_m avg v(iaux) from=14u to=15u
let vbcq1 = v(b1) - v(e2)
meas tran vbc_m avg vbcq1 from=14u to=15u
let vceq2 = v(c2) - v(e2)
meas tran vce_q2 avg vceq2 from=14u to=15u

* settle: last time the supply current is more than 1% off its final value
let isup = -(vccb#branch + vccc#branch)
let ifin = mean(isup[length(isup)-50,length(isup)-1])
let off = abs(isup/ifin - 1) gt 0.01
let settle = vecmax(time*off)

let iref_delivered_ua = idel*1e6
let ic_q1_ma = -ic_q1*1e3
let itail_ma = itl*1e3
let ib_q2_ua = ibq2*1e6
let i_base_ma = -ibb*1e3
let i_cascode_ma = -ibc*1e3
let i_bias_ma = -(ibb+ibc)*1e3
let settle_us = settle*1e6
echo "iref_delivered_ua = $&iref_delivered_ua"
echo "ic_q1_ma = $&ic_q1_ma"
echo "vb1_v = $&vb1_m"
echo "vcas_v = $&vcas_m"
echo "vbb_v = $&vbb_m"
echo "iaux_v = $&iaux_m"
echo "itail_ma = $&itail_ma"
echo "ib_q2_ua = $&ib_q2_ua"
echo "i_base_ma = $&i_base_ma"
echo "i_cascode_ma = $&i_cascode_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "settle_us = $&settle_us"
echo "vbc_q1_v = $&vbc_m"
echo "vce_q2_v = $&vce_q2"

* loop gain of bias_base, opened at the mirror gates
ac dec 20 1k 10g
let tb = -v(w1l)/v(w1gl)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac ugf_b when tbdb=0
meas ac ph_b find tbph when tbdb=0
let loop_base_dc_db = tbdb[0]
echo "loop_base_dc_db = $&loop_base_dc_db"
let loop_base_ugf_mhz = ugf_b/1e6
let loop_base_pm_deg = 180 + ph_b
echo "loop_base_ugf_mhz = $&loop_base_ugf_mhz"
echo "loop_base_pm_deg = $&loop_base_pm_deg"

* loop gain of bias_cascode, opened at the pass gate
alter vinjb acmag=0
alter vinjc acmag=1
ac dec 20 1k 10g
let tc = -v(g2l)/v(g2gl)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac ugf_c when tcdb=0
meas ac ph_c find tcph when tcdb=0
let loop_cascode_dc_db = tcdb[0]
echo "loop_cascode_dc_db = $&loop_cascode_dc_db"
let loop_cascode_ugf_mhz = ugf_c/1e6
let loop_cascode_pm_deg = 180 + ph_c
echo "loop_cascode_ugf_mhz = $&loop_cascode_ugf_mhz"
echo "loop_cascode_pm_deg = $&loop_cascode_pm_deg"
.endc
.end
