* ---------------------------------------------------------------------------
* bias_cascode.spice: cascode-base, balun-base and tail bias, with power-down
* ---------------------------------------------------------------------------
* vcas and vbb are taps of one rppd chain from vcc to a diode, so both follow
* vcc and Vbe. itail is sourced by an NMOS pass device whose drain drop across
* rsense is held equal to the iaux reference drop across rref.
* When off, the chain is opened at both ends and a high-value divider from vcc
* holds vcas and vbb near 0.72 vcc, so that every npn13G2 of the core shares
* the supply with the one below it.

.subckt bias_cascode iaux en vcas vbb itail vcc gnd
xloop iaux en vcas vbb itail vcc gnd g2 g2 bias_cascode_loop
.ends bias_cascode

* loop opened at g2 / g2g for the loop-gain bench, closed above
.subckt bias_cascode_loop iaux en vcas vbb itail vcc gnd g2 g2g
+ itail_t=0.57m iaux_d=11.6u dsense=0.6

* derived sizes
.param lrsense = {(dsense/itail_t - 35)/129.6*1u}
.param lrref = {(dsense/iaux_d - 35)/129.6*1u}

* ---------------------------------------------------------------------------
* enable: en (1.2 V logic) to sd, high when off, and on_h, high when on
* ---------------------------------------------------------------------------
xmen  sdr  en   gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1   $ thick oxide: sdr reaches vcc
xrpu  vcc  sdr  gnd rhigh w=0.5u l=70u b=0               $ 200 kohm, 10 uA only while on
xpi1  on_h sdr  vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xni1  on_h sdr  gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xpi2  sd   on_h vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xni2  sd   on_h gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1

* header gate: off at once, on over about 0.3 us, so that every node of the
* block rises with the rail behind the reference current
xphg  hg   on_h vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
xrhg  sd   hg   gnd rhigh w=0.5u l=34u b=0                $ 100 kohm
xchg  hg   gnd  cap_cmim w=32u l=32u                      $ 1.5 pF

* headers: the chain has its own, so that the hold sees nothing else when off
xmhc  top  hgc  vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4   $ chain, 150 uA
xmhd  rail hgc  vcc vcc sg13_hv_pmos w=200u l=0.45u ng=4  $ tail loop, 0.7 mA at under 25 mV

* Both headers open late, as hg passes 0.5 V, and over about 0.1 us, and the
* chain closes below vbb as they open. The chain never runs from the held vcas
* and vbb, Q1, which bias_base turns on first, conducts before vcas leaves the
* hold, which Q2 can stand, and itail comes with the chain, so Q3 and Q4 draw
* no base current from the hold.
xpf   fg   hg   vcc vcc sg13_hv_pmos w=0.3u l=4u ng=1      $ weak: fg rises as hg passes 0.5 V
xnf   fg   hg   gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xpc   hgi  fg   vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xnc   hgi  fg   gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xpcf  hgc  fg   vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1      $ closes both headers at once
xrcg  hgi  hgc  gnd rhigh w=0.5u l=34u b=0                  $ 100 kohm
xccg  hgc  gnd  cap_cmim w=20u l=20u                        $ 0.6 pF
* the chain's switch follows the headers' gate, turning as it passes vcc - 0.75 V
xpb   bg   hgc  vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1      $ strong: high threshold
xnb   bg   hgc  gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1

* ---------------------------------------------------------------------------
* vcas and vbb chain
* ---------------------------------------------------------------------------
xra   top  vcas gnd rppd w=1u l=6.2u b=0         $ vcc less about 0.28 V at tt
xrb   vcas vbb  gnd rppd w=1u l=3.85u b=0        $ vcas less about 0.18 V
xrc   vbb  nc   gnd rppd w=1u l=17.6u b=0        $ vbb about Vbe + 0.75 V with the switch
xmcs  nc   bg   nd   gnd sg13_hv_nmos w=20u l=0.45u ng=2  $ chain switch, 0.4 kohm
xqd   nd   nd   gnd  gnd npn13G2 Nx=1            $ chain foot, about 150 uA
xcvcas vcas gnd cap_cmim w=50u l=50u             $ 3.8 pF decoupling
xcvbb vbb  gnd  cap_cmim w=50u l=50u             $ 3.8 pF decoupling

* off state: the chain open at both ends, so that the hold feeds nothing but
* the core's bases, and Qd holds nd at ground; itail at ground keeps Q5 off
* whatever leaks into its base at 85 C
xmki  itail sd   gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* hold while off: 0.72 vcc from 2 uA, and 2 uA of load while on
xrh1  vcc  vcas gnd rhigh w=0.5u l=99.5u b=0     $ 294 kohm
xrh2  vbb  gnd  gnd rhigh w=0.5u l=256u b=0      $ 756 kohm

* ---------------------------------------------------------------------------
* tail current pass device and drops
* ---------------------------------------------------------------------------
xrsense rail s2   gnd rppd w=2u l={lrsense} b=0    $ dsense at itail
xrref   rail iaux gnd rppd w=2u l={lrref} b=0      $ dsense at iaux
xmp   s2   g2g  itail gnd sg13_lv_nmos w=40u l=0.5u ng=4   $ wide: low Vgs at 0.55 mA keeps g2 under the rail

* ---------------------------------------------------------------------------
* error amplifier
* ---------------------------------------------------------------------------
* input followers drop the pair below g2 at the fast corners
xmf3  rail s2   f3   gnd sg13_lv_nmos w=40u l=1u ng=4  $ level shift, matched pair
xmf4  rail iaux f4   gnd sg13_lv_nmos w=40u l=1u ng=4  $ level shift, matched pair
xms3  f3   nd   gnd  gnd sg13_hv_nmos w=4u l=1u ng=1   $ follower sink, thick oxide: f3 follows the rail as en falls
xms4  f4   nd   gnd  gnd sg13_hv_nmos w=4u l=1u ng=1   $ follower sink
xm3   d3   f3   t2   gnd sg13_lv_nmos w=80u l=1u ng=4  $ weak inversion, long for low DIBL
xm4   g2   f4   t2   gnd sg13_lv_nmos w=80u l=1u ng=4  $ matched to xm3
* the tail grows with temperature, as the pair's needed output swing does
xqte  t2   nd   nte  gnd npn13G2 Nx=1                  $ Widlar copy of the chain foot
xrte  nte  gnd  gnd rppd w=0.5u l=8.3u b=0             $ 4.4 kohm, about 14 uA at tt
xrg3  rail d3   gnd rppd w=0.5u l=150u b=0             $ 77 kohm, balance
xrg4  rail g2   gnd rppd w=0.5u l=150u b=0             $ tail x rg spans g2 range
xcc   g2   rail cap_cmim w=58u l=58u                   $ dominant pole, 5 pF to the rail: g2 rises with it
.ends bias_cascode_loop
