* ---------------------------------------------------------------------------
* function.sp: whole circuit in transient, switching LO
* ---------------------------------------------------------------------------
.include fixture.sp

vsupply vcc 0 {vdd}

* -40 dBm available at 30 GHz: 6.325 mV peak EMF
vsource source 0 dc 0 sin(0 6.325m 30G)
rsource source rfin 50

* LO: 29 GHz, 0 to vlo, 4 ps edges, complementary
vlo_p lo_p 0 pulse(0 {vlo} 0 4p 4p {0.5/29e9 - 4p} {1/29e9})
vlo_n lo_n 0 pulse({vlo} 0 0 4p 4p {0.5/29e9 - 4p} {1/29e9})

.control
save v(source) v(outp) v(outn)
tran 0.2p 3n 0 0.5p
wrdata function.dat v(source) v(outp) v(outn)
.endc
.end
