* ---------------------------------------------------------------------------
* cap_mixer.spice: triple-balanced anti-series-varactor mixer (mode 3)
* ---------------------------------------------------------------------------
* Four anti-series stacks, each from an RF pin to an LO pin, so that RF and LO
* are summed across every stack (the Chalmers thesis, "Design of mm-wave
* Front-end for Multi-antenna Communication Systems", section 2.2.2). A stack's
* centre tap holds half its end voltages plus an even function of their
* difference, whose product term -2 k v_rf v_lo takes the sign of the LO pin.
* The taps of xs1 and xs2 (rfp-lop, rfn-lon) make ifp, those of xs3 and xs4
* (rfp-lon, rfn-lop) make ifn: the linear RF and LO cancel at each IF node, the
* squares cancel between the two, and each RF pin sees lop and lon through
* equal stacks, so the LO cancels at rfp and rfn.
* Each tap reaches its IF node through its own resistor. Tied straight
* together, the taps would sit at RF ground and both IF nodes would see the
* same four ends, with no IF left.
*
* Varactor: sg13_lv_nmos gate over its tied source and drain, the gates as the
* tap, chosen by benches/blocks/varactor.sp. Vgs is held at 0.45 V, on the
* threshold step, and the LO swings each varactor from depletion to strong
* inversion: the stack's division switches with the LO.
* Ratings with the +6 dBm LO (varactor bench, tt): |Vgs| = |Vgd| at most
* 1.03 V, Vds = 0; source and drain swing -0.44 to 1.90 V against the
* substrate.
* IF: each node is the taps' capacitive division (about 140 fF through the tap
* resistors), loaded by 5 kohm; there is no shunt capacitor, since one only
* divides the IF further (28 fF cost 2.2 dB of gain). The sum product near
* 59 GHz is left at the IF pair for the IF stage to filter.

* One anti-series stack and its tap resistor.
* With the gates as the tap, an inverted channel shields the tap from the
* substrate; each end carries the S/D junctions instead. At 30 GHz the tap
* divides 0.456 of the stack's input where 0.5 is unloaded.
.subckt cap_stack a b tap out gnd
xva    a     tap   a     gnd sg13_lv_nmos w=7u l=0.3u ng=4   $ 8.4 fF depleted to 27 fF inverted, 3.2 to 1 (l=0.13u: 1.8 to 1, 5.6 dB less gain); Q 32 to 100
xvb    b     tap   b     gnd sg13_lv_nmos w=7u l=0.3u ng=4   $ matched to Va: equal halves keep the tap at half the stack's input
xrs    tap   out   gnd rppd w=1u l=3.6u b=0                    $ 1 kohm, 6 times the tap's 160 ohm at 30 GHz: 300 ohm cost 5 dB of IIP3, 5 kohm gave none back
.ends cap_stack

* One IF node's load: a resistor to vgate, which cap_bias holds at AC ground.
.subckt cap_ifload out ret gnd
xrl    out   ret   gnd rhigh w=0.5u l=1.45u b=0                $ 5 kohm: high-pass at 230 MHz with the node's 140 fF, settles in 0.7 ns; 20 kohm gained 0.7 dB
.ends cap_ifload

* Bias: vgate for the taps, vend for the stack ends.
.subckt cap_bias vcc vgate vend gnd
xrd1   vcc   vgate gnd rhigh w=0.5u l=5.15u b=0                $ 17 kohm: 50 uA through the string, 0.1 mW
xrd2   vgate vend  gnd rhigh w=0.5u l=2.7u b=0                 $ 9.1 kohm: vgate - vend = 0.225 vcc, Vgs 0.45 V, the best IIP3 from 0.4 to 0.5 V
xrd3   vend  gnd   gnd rhigh w=0.5u l=4.2u b=0                 $ 13.9 kohm: vend = 0.35 vcc, 0.7 V, so the LO ends stay within -0.5 and 1.9 V
xcd1   vgate gnd   cap_cmim w=20u l=20u                        $ 600 fF, 270 ohm at 1 GHz: the IF loads' common return
xcd2   vend  gnd   cap_cmim w=20u l=20u                        $ 600 fF: the ends' bias return
.ends cap_bias

.subckt cap_mixer rfp rfn lop lon ifp ifn vcc gnd

xbias  vcc   vgate vend  gnd cap_bias

* LO coupling: the cell sets the LO ends' DC
xclp   lop   lo1   cap_cmim w=20u l=20u                        $ 600 fF, 9 ohm at 29 GHz against the end's 320 ohm
xcln   lon   lo2   cap_cmim w=20u l=20u                        $ matched to Clp

* end bias: RF and LO ends held at vend
xrbrp  rfp   vend  gnd rhigh w=0.5u l=4u b=0                   $ 13 kohm, 40 times the end's 320 ohm at 30 GHz
xrbrn  rfn   vend  gnd rhigh w=0.5u l=4u b=0                   $ matched to Rbrp
xrblp  lo1   vend  gnd rhigh w=0.5u l=4u b=0                   $ matched to Rbrp
xrbln  lo2   vend  gnd rhigh w=0.5u l=4u b=0                   $ matched to Rbrp

* the four stacks
xs1    rfp   lo1   t1    ifp   gnd cap_stack                   $ +RF with +LO
xs2    rfn   lo2   t2    ifp   gnd cap_stack                   $ -RF with -LO: xs1's IF, RF and LO opposite to xs1's
xs3    rfp   lo2   t3    ifn   gnd cap_stack                   $ +RF with -LO: IF opposite to xs1's
xs4    rfn   lo1   t4    ifn   gnd cap_stack                   $ -RF with +LO: xs3's IF

* IF loads, returned to vgate (the taps' DC)
xlp    ifp   vgate gnd cap_ifload
xln    ifn   vgate gnd cap_ifload

.ends cap_mixer
