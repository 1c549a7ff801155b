* cells of nested.sp
.subckt top rfin out vcc gnd
xbody rfin out vcc gnd
+ w1 w1 body
.ends top

.subckt body rfin out vcc gnd w w_gate
xcore rfin out mid gnd core            $ the core, drawn flat
xlb rfin mid coil l=100p
xbias mid gnd w w_gate rppd w=1u l=2u
.ends body

.subckt core rfin out c2 gnd
xlna_xq1 xlna_cm rfin gnd gnd npn13G2 Nx=8
xlna_xq2 c2 c2 xlna_cm gnd npn13G2 Nx=8
xbalun_xq3 out xbalun_b3 gnd gnd npn13G2 Nx=8
rx1 c2 xbalun_b3 4k
cw1 xbalun_b3 gnd 2f
cw2 net_body xbalun_b3 0.1f
rfloat0 net_body 0 1e15             $ a floating resistor body, tied off
.ends core

.subckt coil a b l=1n
lcoil a m {l}
rloss m b 1
.ends coil
