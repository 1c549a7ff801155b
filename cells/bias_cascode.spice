* ---------------------------------------------------------------------------
* bias_cascode.spice: cascode-base, balun-base and tail bias generator
* ---------------------------------------------------------------------------
* vcas and vbb are taps of one rppd chain from vcc to a diode, so both follow
* vcc and Vbe. itail is sourced by an NMOS pass device whose drain drop across
* rsense is held equal to the iaux reference drop across rref.

.subckt bias_cascode iaux vcas vbb itail vcc gnd
xloop iaux vcas vbb itail vcc gnd g2 g2 bias_cascode_loop
.ends bias_cascode

* loop opened at g2 / g2g for the loop-gain bench, closed above
.subckt bias_cascode_loop iaux vcas vbb itail vcc gnd g2 g2g
+ itail_t=0.57m iaux_d=11.6u dsense=0.6

* derived sizes
.param lrsense = {(dsense/itail_t - 35)/129.6*1u}
.param lrref = {(dsense/iaux_d - 35)/129.6*1u}

* vcas and vbb chain
xra vcc vcas gnd rppd w=1u l=6.2u b=0        $ vcc less about 0.28 V at tt
xrb vcas vbb gnd rppd w=1u l=3.85u b=0       $ vcas less about 0.18 V
xrc vbb nd gnd rppd w=1u l=19.2u b=0         $ vbb about Vbe + 0.75 V
xqd nd nd gnd gnd npn13G2 Nx=1               $ chain foot, about 150 uA
xcvcas vcas gnd cap_cmim w=50u l=50u         $ 3.8 pF decoupling
xcvbb vbb gnd cap_cmim w=50u l=50u           $ 3.8 pF decoupling

* tail current pass device and drops
xrsense vcc s2 gnd rppd w=2u l={lrsense} b=0    $ dsense at itail
xrref vcc iaux gnd rppd w=2u l={lrref} b=0      $ dsense at iaux
xmp s2 g2g itail gnd sg13_lv_nmos w=20u l=0.5u ng=4   $ wide: low Vgs at 0.55 mA

* error amplifier
* input followers drop the pair below g2 at the fast corners
xmf3 vcc s2 f3 gnd sg13_lv_nmos w=10u l=1u ng=2    $ level shift, matched pair
xmf4 vcc iaux f4 gnd sg13_lv_nmos w=10u l=1u ng=2  $ level shift, matched pair
xms3 f3 nd gnd gnd sg13_lv_nmos w=1u l=4u ng=1     $ follower sink
xms4 f4 nd gnd gnd sg13_lv_nmos w=1u l=4u ng=1     $ follower sink
xm3 d3 f3 t2 gnd sg13_lv_nmos w=80u l=1u ng=8       $ weak inversion, long for low DIBL
xm4 g2 f4 t2 gnd sg13_lv_nmos w=80u l=1u ng=8       $ matched to xm3
* the tail grows with temperature, as the pair's needed output swing does
xqte t2 nd nte gnd npn13G2 Nx=1                    $ Widlar copy of the chain foot
xrte nte gnd gnd rppd w=0.5u l=8.3u b=0            $ 4.4 kohm, about 14 uA at tt
xrg3 vcc d3 gnd rppd w=0.5u l=150u b=0             $ 77 kohm, balance
xrg4 vcc g2 gnd rppd w=0.5u l=150u b=0             $ tail x rg spans g2 range
xcc g2 gnd cap_cmim w=58u l=58u                    $ dominant pole, 5 pF
xcw g2 gnd cparasitic c=5f                         $ loop node wiring
.ends bias_cascode_loop
