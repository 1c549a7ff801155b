* ---------------------------------------------------------------------------
* fixture.sp: reference, enable, IP and quad load for every bench
* ---------------------------------------------------------------------------
* The deck drives vcc, the RF source at rfin, and the LO at lo_p and lo_n.

.include parts.sp
xref iref reference_source
xen en enable_drive

* the IP
xdut rfin outp outn iref en vcc 0 enakora

* load: the quad, its LO through 50 ohm
xquad outp outn lop lon ifp ifn 0 mixer_quad
rlo_p lo_p lop 50
rlo_n lo_n lon 50
