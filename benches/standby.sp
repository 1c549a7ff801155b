* ---------------------------------------------------------------------------
* standby.sp: power-down and turn-on through en
* ---------------------------------------------------------------------------
.include parts.sp
xref iref reference_source

* supply ramps 0 to vdd in 1 us with en high; en falls at 15 us and rises at
* 25 us, 50 ps edges, from the 1.2 V supply through 1 kohm
vsupply vcc 0 pwl(0 0 1u {vdd})
venable en_drive 0 pwl(0 {vlo} 15u {vlo} 15.00005u 0 25u 0 25.00005u {vlo})
rdrive  en_drive en 1k

* the IP, its RF source and its load, the quad with a static LO
xdut rfin outp outn iref en vcc 0 enakora
vsource source 0 dc 0
rsource source rfin 50
xquad outp outn lop lon ifp ifn 0 mixer_quad
rlo_p lo_p lop 50
rlo_n lo_n lon 50
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

* every device current; the shunt and trtol as in the power bench
.options savecurrents rshunt=1e12 trtol=1

.control
tran 2n 30u 0 5n
set filetype=binary
write standby.raw
.endc
.end
