* ---------------------------------------------------------------------------
* fe_core.spice: drawn core, LNA and balun
* ---------------------------------------------------------------------------
.include lna_core.spice
.include balun_core.spice

.subckt fe_core rfin lb_in b1 e1 c2 vb1 vcas llp lln degp degn tail vbb itail outp outn gnd vcc
xlna   rfin lb_in b1 e1 c2 vb1 vcas gnd vcc lna_core
xbalun c2 llp lln degp degn tail vbb itail outp outn gnd balun_core
.ends fe_core
