* ---------------------------------------------------------------------------
* yield.sp: Q1's current and both loop outputs after power-up
* ---------------------------------------------------------------------------
.include fixture.sp

* supply ramps 0 to vdd in 1 us, static LO
vsupply vcc 0 pwl(0 0 1u {vdd})
vsource source 0 dc 0
rsource source rfin 50
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

* the shunt and trtol as in the power bench
.options savecurrents rshunt=1e12 trtol=1

.control
save @q.xdut.xbody.xcore.xlna_xq1.qnpn13g2[ic] @q.xdut.xbody.xcore.xlna.xq1.qnpn13g2[ic]
+ xdut.w1 xdut.g2 xdut.xbody.xbase.rail xdut.xbody.xcascode.rail
tran 10n 6u 0 20n
set filetype=binary
write yield.raw
.endc
.end
