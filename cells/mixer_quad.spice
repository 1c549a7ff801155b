* ---------------------------------------------------------------------------
* mixer_quad.spice: passive double-balanced NMOS quad with IF loads
* ---------------------------------------------------------------------------
* The channel sits at 0 V through the IF loads, so an on switch has Vgs = vlo.

.subckt mixer_quad outp outn lop lon ifp ifn gnd

* switches
xm1    outp  lop   ifp   gnd sg13_lv_nmos w=6u l=0.13u ng=2   $ Ron near 100 ohm at Vgs = 1.2 V, sets the balun's load
xm2    outn  lop   ifn   gnd sg13_lv_nmos w=6u l=0.13u ng=2   $ matched to M1
xm3    outp  lon   ifn   gnd sg13_lv_nmos w=6u l=0.13u ng=2   $ matched to M1
xm4    outn  lon   ifp   gnd sg13_lv_nmos w=6u l=0.13u ng=2   $ matched to M1

* IF loads
xrip   ifp   gnd   gnd rppd w=4u l=1.4u b=0         $ 100 ohm, holds the channel at 0 V
xrin   ifn   gnd   gnd rppd w=4u l=1.4u b=0         $ matched to Rifp
xcip   ifp   gnd   cap_cmim w=25u l=25u             $ 0.94 pF, shorts RF and the LO harmonics
xcin   ifn   gnd   cap_cmim w=25u l=25u             $ matched to Cifp

* wire loads
xcw1   ifp   gnd   cparasitic c=5f              $ IF node to its load
xcw2   ifn   gnd   cparasitic c=5f              $ matched to ifp

.ends mixer_quad
