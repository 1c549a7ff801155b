* ---------------------------------------------------------------------------
* power.sp: power-up, supply power, operating point of every npn13G2
* ---------------------------------------------------------------------------
.include fixture.sp

* supply ramps 0 to vdd in 1 us, the reference already on
vsupply vcc 0 pwl(0 0 1u {vdd})
vsource source 0 dc 0
rsource source rfin 50

* static LO
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

.control
save all @q.xdut.xcore.xlna.xq1.qnpn13g2[ic] @q.xdut.xcore.xbalun.xq3.qnpn13g2[ic]
+ @q.xdut.xcore.xbalun.xq4.qnpn13g2[ic] @q.xdut.xcore.xbalun.xq5.qnpn13g2[ic]
+ @n.xquad.xm1.nsg13_lv_nmos[gds]
tran 10n 15u 0 20n
set filetype=binary
write power.raw
.endc
.end
