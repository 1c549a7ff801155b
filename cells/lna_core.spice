* ---------------------------------------------------------------------------
* lna_core.spice: PSNIM cascode LNA core
* ---------------------------------------------------------------------------
* Lb (lb_in to b1), Le (e1 to ground) and Lc (vcc to c2) are coils placed
* outside this cell.

.subckt lna_core rfin lb_in b1 e1 c2 vb1 vcas gnd vcc

* input DC block
* 22 um square, 0.73 pF: -j7 ohm at 30 GHz, absorbed by Lb
xcin rfin lb_in cap_cmim w=22u l=22u

* base feed
* rppd 0.5 um x 9 um, 18 squares, 4.7 kohm: about 0.1 dB of NF, 34 mV of Ib drop
xrfeed vb1 b1 gnd rppd w=0.5u l=9u b=0

* PSNIM capacitor
* 3 um square, 14 fF across Cpi: the NF minimum of an Nx=8 device at 5 mA
xcex b1 e1 cap_cmim w=3u l=3u

* gain stage
* Nx=8 at 5 mA (625 uA an emitter) for low rb, so a 1-emitter Qref mirrors it
xq1 cm b1 e1 gnd npn13G2 Nx=8
* cascode, same size: a smaller device lowers gain and raises NF here
xq2 c2 vcas cm gnd npn13G2 Nx=8

* cascode base decoupling
* 30 um square, 1.35 pF: resonates near 35 GHz with the 15 pH ground return
xcdec vcas gnd cap_cmim w=30u l=30u

* load damping
* rppd 4 um x 1 um, 83 ohm across Lc: flattens the tank and holds the LNA at
* about 15 dB, so Q2's two-tone collector swing keeps its Vce under 1.45 V at fast_cold
xrd c2 vcc gnd rppd w=4u l=1u b=0

.ends lna_core
