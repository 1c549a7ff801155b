* ---------------------------------------------------------------------------
* balun_core.spice: emitter-coupled active balun with npn mirror tail
* ---------------------------------------------------------------------------
* The degeneration coils sit outside the core, from degp and degn to tail.

.subckt balun_core c2 llp lln degp degn tail vbb itail outp outn gnd

* input coupling
xcc    c2    b3    cap_cmim w=18u l=18u             $ 486 fF, 11 ohm at 30 GHz against the 200 ohm LNA output

* base feeds
xrb3   vbb   b3    gnd rppd w=0.5u l=8u b=0         $ 4.2 kohm, its noise current small beside the LNA output
xrb4   vbb   b4    gnd rppd w=0.5u l=8u b=0         $ same w/l as Q3's feed, so the Ib drops cancel
xcb4   b4    gnd   cap_cmim w=30u l=30u             $ 1.35 pF, 4 ohm at 30 GHz: Q4's base to AC ground

* emitter-coupled pair
xq3    c3    b3    degp gnd npn13G2 Nx=4            $ 0.65 mA an emitter: half the C_bc of Nx=8, whose area draw set the phase spread
xq4    c4    b4    degn gnd npn13G2 Nx=4            $ matched to Q3

* phase balance
* A MIM feed from Q3's base to its collector stands in for the C_bc removed above
* and centres the phase error, with the MIM's 1% matching in place of the junction's 10%.
xcf    b3    c3    cap_cmim w=1.15u l=1.15u         $ least MIM.f allows: with its extracted wiring the error is 0.6 to 1.3 deg over the corners

* collector loads
xrlp   llp   c3    gnd rppd w=8u l=5u b=0           $ 170 ohm: 0.47 V at 2.75 mA, 0.34 mA/um
xrln   lln   c4    gnd rppd w=8u l=5u b=0           $ matched to RLp

* output coupling
xcop   c3    outp  cap_cmim w=20u l=20u             $ 600 fF, 9 ohm at 30 GHz into the quad
xcon   c4    outn  cap_cmim w=20u l=20u             $ matched to Cop

* tail mirror
* Q5 is kept at four emitters: its collector admittance at the tail sets the phase error.
xq5    tail  itail e5   gnd npn13G2 Nx=4            $ 5.5 mA, 1.4 mA an emitter
xr5    e5    gnd   gnd rppd w=20u l=1.5u b=0        $ 21 ohm, 115 mV: damps Q5's output admittance
xqr    itail itail er   gnd npn13G2 Nx=1            $ reference diode at 0.55 mA
xrr    er    gnd   gnd rppd w=2u l=2.31u b=0        $ 318 ohm, sets 1:10 across the 2.5x density step
xcr    itail gnd   cap_cmim w=20u l=20u             $ 600 fF, filters the reference noise above 1 GHz

.ends balun_core
