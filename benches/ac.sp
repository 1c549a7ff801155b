* ---------------------------------------------------------------------------
* ac.sp: gain, S11, phase error and imbalance over the band
* ---------------------------------------------------------------------------
.include fixture.sp

vsupply vcc 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50

* static LO
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

.control
set units=degree
ac lin 51 27.5G 32.5G
* the band's complex voltages, for the datasheet's plots
wrdata ac_band.dat v(outp) v(outn) v(rfin)

* gain from Vs/2, reflection from the port voltage
let gain = db((v(outp) - v(outn)) / 0.5)
let reflection = db(2 * v(rfin) - 1)
let phase_error = 180 - abs(ph(v(outp) / v(outn)))
let imbalance = abs(db(v(outp) / v(outn)))

let gain_least = vecmin(gain)
let s11_greatest = vecmax(reflection)
let phase_greatest = vecmax(phase_error)
let imbalance_greatest = vecmax(imbalance)
let gain_centre = gain[25]
echo "gain_db = $&gain_least"
echo "gain_30g_db = $&gain_centre"
echo "s11_db = $&s11_greatest"
echo "phase_err_deg = $&phase_greatest"
echo "imbalance_db = $&imbalance_greatest"
.endc
.end
