* ---------------------------------------------------------------------------
* fixture.sp: reference, IP and quad load for every bench
* ---------------------------------------------------------------------------
* The deck drives vcc, the RF source at rfin, and the LO at lo_p and lo_n.

.include ../cells/enakora.spice
.include ../cells/mixer_quad.spice

* reference: 100 uA from 100 kohm || 1 pF, an ammeter at the pin
.subckt reference_source pin
isource 0 node {iref}
rsource node 0 100k
csource node 0 1p
vpin    node pin 0
.ends reference_source
xref iref reference_source

* the IP
xdut rfin outp outn iref vcc 0 enakora

* load: the quad, its LO through 50 ohm
xquad outp outn lop lon ifp ifn 0 mixer_quad
rlo_p lo_p lop 50
rlo_n lo_n lon 50
