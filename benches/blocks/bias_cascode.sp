itail: bias_cascode_loop into the balun's reference diode and its loads
* ---------------------------------------------------------------------------
* bias_cascode.sp: tail reference current and cascode bias after power-up
* ---------------------------------------------------------------------------
.include ../../cells/bias_cascode.spice

* supply ramped 0 to vdd in 1 us; en high from the 1.2 V supply through 1 kohm
vcc vcc 0 pwl(0 0 1u {vdd})
ven enin 0 {vlo}
ren enin en 1k

* iaux: the unit current bias_base sinks from this pin, 11.6 uA; it cannot
* pull the pin below ground
biaux iaux 0 i=11.6u*(1-exp(-max(v(iaux),0)/0.05))

* block, loop closed by tying g2 to g2g
xdut iaux en vcas vbb itail vcc 0 g2 g2 bias_cascode_loop

* itail: the balun's reference diode, emitter rppd and its 600 fF MIM
vmt itail itq 0
xqr itq itq er 0 npn13G2 Nx=1
xrr er 0 0 rppd w=2u l=2.31u b=0
xcr itq 0 cap_cmim w=20u l=20u

* vcas: Q2's base, its emitter pulled by a 5 mA sink
vmb2 vcas bq2 0
xq2 c2 bq2 e2 0 npn13G2 Nx=8
vc2 c2 0 pwl(0 0 1u {vdd-0.1})
be2 e2 0 i=5m*(1-exp(-max(v(e2),0)/0.05))

* vbb: the base feeds of Q3 and Q4, their emitters on a 5.5 mA tail
xrb3 vbb b3 0 rppd w=0.5u l=8u b=0
xrb4 vbb b4 0 rppd w=0.5u l=8u b=0
xq3 c34 b3 et 0 npn13G2 Nx=4
xq4 c34 b4 et 0 npn13G2 Nx=4
vc34 c34 0 pwl(0 0 1u {vdd-0.4})
btl et 0 i=5.5m*(1-exp(-max(v(et),0)/0.05))

.control
save vcc#branch vmt#branch vmb2#branch iaux vcas vbb itail g2 xdut.rail xdut.nd
tran 10n 10u

* figures from the last 1 us
meas tran itl avg vmt#branch from=9u to=10u
meas tran isup avg vcc#branch from=9u to=10u
meas tran vcas_m avg v(vcas) from=9u to=10u
meas tran vbb_m avg v(vbb) from=9u to=10u
meas tran g2_m avg v(g2) from=9u to=10u
meas tran iaux_m avg v(iaux) from=9u to=10u

* settle: last time itail is more than 1% off its final value
let itq = vmt#branch
let ifin = mean(itq[length(itq)-20,length(itq)-1])
let off = abs(itq/ifin - 1) gt 0.01
let settle = vecmax(time*off)

let itail_ma = itl*1e3
let i_supply_ma = -isup*1e3
let settle_us = settle*1e6
echo "itail_ma = $&itail_ma"
echo "vcas_v = $&vcas_m"
echo "vbb_v = $&vbb_m"
echo "g2_v = $&g2_m"
echo "iaux_v = $&iaux_m"
echo "i_supply_ma = $&i_supply_ma"
echo "settle_us = $&settle_us"
.endc
.end
