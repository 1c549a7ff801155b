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

* every device current, so the post finds each npn13G2 by its path in the netlist
.options savecurrents

.control
save all @n.xquad.xm1.nsg13_lv_nmos[gds]
tran 10n 15u 0 20n
set filetype=binary
write power.raw
.endc
.end
