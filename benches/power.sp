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

* The operating point at t = 0 has vcc at 0 V and many nodes with no DC path; a
* 1 Tohm shunt on every node (2 pA at 2 V) gives them one, and some mismatch
* samples fail to converge without it. trtol=1 keeps the time step small as the
* loops start during the supply ramp, where the default of 7 stalled a sample.
.options rshunt=1e12 trtol=1

.control
save all @n.xquad.xm1.nsg13_lv_nmos[gds]
tran 10n 15u 0 20n
set filetype=binary
write power.raw
.endc
.end
