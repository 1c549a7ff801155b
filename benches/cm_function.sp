* ---------------------------------------------------------------------------
* cm_function.sp: mode 3 in transient, conversion gain and LO leakage
* ---------------------------------------------------------------------------
* The whole chain, rfin to the IF pair, with the LO running: a -40 dBm 30 GHz
* tone from 50 ohm at rfin, a 29 GHz sine from 50 ohm at each LO pin, 1 GHz out.
* The bias settles in the operating point that starts the transient; the gain
* is read over 2 to 3 ns, a window of whole periods of every tone on the 1 GHz
* grid, after the IF's differential settling, and checked against 1 to 2 ns.
.include cm_fixture.sp

* LO level: available power per side in dBm, and its peak EMF. +6 dBm, the
* most allowed, puts about 1.2 V peak on each LO pin of cap_mixer, whose pins
* are AC-coupled: the sources sit at 0 V
.param lo_dbm=6
.param lo_emf={sqrt(0.4*10**(lo_dbm/10))}

vsupply vcc 0 {vdd}

* -40 dBm available at 30 GHz: 6.325 mV peak EMF
vsource source 0 dc 0 sin(0 6.325m 30G)
rsource source rfin 50

* LO: 29 GHz sine, complementary, from 50 ohm a side (the fixture's)
vlo_p lo_p 0 dc 0 sin(0 {lo_emf} 29G 0 0 0)
vlo_n lo_n 0 dc 0 sin(0 {lo_emf} 29G 0 0 180)

.control
set filetype=binary
* every node voltage is saved, so the post finds each device's nets in the
* netlist that ran; output is interpolated onto the 0.5 ps grid, while the
* solver's step stays at 0.1 ps or finer
option reltol=1e-5 vntol=1e-9 abstol=1e-14 interp
tran 0.5p 3n 0 0.1p
write cm_function.raw
rusage
.endc
.end
