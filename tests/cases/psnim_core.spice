* fe_core cut down from an extraction: Cex (X1) between b1 and e1, its wiring, and devices near it
* fe_core, extracted by Magic
.subckt fe_core rfin lb_in b1 e1 c2 vb1 vcas gnd vcc
X0 vcas gnd cap_cmim l=30u w=30u
X1 b1 e1 cap_cmim l=3u w=3u
X5 rfin lb_in cap_cmim l=22u w=22u
X6 b1 vb1 gnd rppd l=9u w=0.5u
Xlna_xq1 xlna_cm b1 e1 gnd npn13g2 nx=8
Cw1 b1 e1 2.0519e-15
Cw2 e1 b1 0.5e-15
Cw3 b1 gnd 5.26059e-15
.ends
