* ---------------------------------------------------------------------------
* parts.sp: cells and reference source for every bench
* ---------------------------------------------------------------------------
.include ../cells/enakora.spice
.include ../cells/mixer_quad.spice

* reference: 100 uA from 100 kohm || 1 pF, an ammeter at the pin
.subckt reference_source pin
isource 0 node {iref}
rsource node 0 100k
csource node 0 1p
vpin    node pin 0
.ends reference_source
