* ---------------------------------------------------------------------------
* enakora.spice: the IP, core with its coils and bias
* ---------------------------------------------------------------------------
.include fe_core.spice
.include bias_base.spice
.include bias_cascode.spice
.include coil.spice

.subckt enakora rfin outp outn iref en vcc gnd
xbody rfin outp outn iref en vcc gnd w1 w1 g2 g2 enakora_body
.ends enakora

* both bias loops broken out, each as its amplifier output and its follower or
* pass gate, so that a bench can open one inside the whole circuit; closed above
.subckt enakora_body rfin outp outn iref en vcc gnd w1 w1g g2 g2g

* core
xcore rfin lb_in b1 e1 c2 vb1 vcas llp lln degp degn tail vbb itail outp outn core_gnd vcc fe_core

* LNA coils
xlb   lb_in b1    coil l=340p                       $ resonates the input with Cin and Cpi at 30 GHz
xle   e1    gnd   coil l=40p                        $ sets Re(Zin) = gm Le / C to 50 ohm
xlc   vcc   c2    coil l=350p                       $ tunes about 80 fF at c2 to the band

* balun coils
xllp  vcc   llp   coil l=400p                       $ tunes the collector and quad load
xlln  vcc   lln   coil l=400p                       $ matched to LLp
xldp  degp  tail  coil l=160p                       $ noiseless degeneration for IIP3
xldn  degn  tail  coil l=160p                       $ matched to Ldp

* ground return of the core
* An ideal 15 pH estimate of the core's ground connection: lossless, so any ringing
* it supports is seen in full.
lground core_gnd gnd 15p

* bias
xbase     iref en vb1 iaux vcc gnd w1 w1g bias_base_loop
xcascode  iaux en vcas vbb itail vcc gnd g2 g2g bias_cascode_loop

.ends enakora_body
