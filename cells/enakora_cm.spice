* ---------------------------------------------------------------------------
* enakora_cm.spice: the IP in mode 3, front end with the capacitive mixer
* ---------------------------------------------------------------------------
* Mode 3: the body of enakora (LNA, active balun, both bias loops closed as the
* subckt enakora closes them) with the anti-series-varactor triple-balanced
* mixer cap_mixer as the load of the balun's AC-coupled pair outp/outn, in
* place of mode 1's switching quad. The LO comes in at lop/lon, the IF leaves
* at ifp/ifn; cap_mixer holds its own IF load and biases itself from vcc.
* It uses enakora_body (enakora.spice) and cap_mixer (cap_mixer.spice), which
* the deck includes beside it, as benches/cm_fixture.sp does: parts.sp already
* includes enakora.spice, and a second copy of a subcircuit is a redefinition.

.subckt enakora_cm rfin lop lon ifp ifn iref en vcc gnd

* front end: body of mode 1, both loops closed (w1 and g2 tied as in enakora)
xbody rfin outp outn iref en vcc gnd w1 w1 g2 g2 enakora_body

* load: the capacitive mixer on the balun's pair
xmix  outp outn lop lon ifp ifn vcc gnd cap_mixer

.ends enakora_cm
