* ---------------------------------------------------------------------------
* parts.sp: cells, reference source and enable drive for every bench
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

* enable: held on from the 1.2 V supply through 1 kohm
.subckt enable_drive pin
venable node 0 {vlo}
rdrive  node pin 1k
.ends enable_drive
