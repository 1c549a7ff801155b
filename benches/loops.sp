* ---------------------------------------------------------------------------
* loops.sp: bias loop gains inside the whole circuit
* ---------------------------------------------------------------------------
* The IP's body brings each bias loop's break out as two ports. Both are closed
* here through 0 V sources, and one at a time carries the AC injection, so each
* loop is opened on its real loads: core, coils, the other bias block and quad.
.include parts.sp
xref iref reference_source
xen en enable_drive

vsupply vcc 0 {vdd}
vsource source 0 dc 0
rsource source rfin 50

* the IP with its loop breaks
xdut rfin outp outn iref en vcc 0 w1 w1g g2 g2g enakora_body
vbreak_base    w1g w1 dc 0 ac 1
vbreak_cascode g2g g2 dc 0 ac 0

* load: the quad, static LO through 50 ohm
xquad outp outn lop lon ifp ifn 0 mixer_quad
rlo_p lo_p lop 50
rlo_n lo_n lon 50
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

.control
* bias_base, opened at the follower gate
ac dec 20 1k 10g
let tb = -v(w1)/v(w1g)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac ugf_b when tbdb=0
meas ac ph_b find tbph when tbdb=0
let loop_base_dc_db = tbdb[0]
let loop_base_ugf_mhz = ugf_b/1e6
let loop_base_pm_deg = 180 + ph_b
echo "loop_base_dc_db = $&loop_base_dc_db"
echo "loop_base_ugf_mhz = $&loop_base_ugf_mhz"
echo "loop_base_pm_deg = $&loop_base_pm_deg"

* bias_cascode, opened at the pass gate
alter vbreak_base acmag=0
alter vbreak_cascode acmag=1
ac dec 20 1k 10g
let tc = -v(g2)/v(g2g)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac ugf_c when tcdb=0
meas ac ph_c find tcph when tcdb=0
let loop_cascode_dc_db = tcdb[0]
let loop_cascode_ugf_mhz = ugf_c/1e6
let loop_cascode_pm_deg = 180 + ph_c
echo "loop_cascode_dc_db = $&loop_cascode_dc_db"
echo "loop_cascode_ugf_mhz = $&loop_cascode_ugf_mhz"
echo "loop_cascode_pm_deg = $&loop_cascode_pm_deg"
.endc
.end
