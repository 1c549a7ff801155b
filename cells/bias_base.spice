* ---------------------------------------------------------------------------
* bias_base.spice: base-current mirror bias for Q1, with power-down
* ---------------------------------------------------------------------------
* A loop holds Qref's collector current at one eighth of Q1's: the drop it makes
* across rsense is held equal to the drop that the reference copies make across
* rref. The loop drives Qref's base with a current, from two PMOS units, and
* sixteen more units give Q1 eight times that base current. Qref and Q1 run at
* one current density, so their gains match and Q1 carries eight times Qref's
* current whatever the area of either.
* Every unit device is its own instance: the kit draws each instance's mismatch
* alone, and only separate instances average.

.subckt bias_base iref en vb1 iaux vcc gnd
xloop iref en vb1 iaux vcc gnd w1 w1 bias_base_loop
.ends bias_base

* loop opened at w1 / w1g, the mirror gates, for the loop-gain bench; closed above
.subckt bias_base_loop iref en vb1 iaux vcc gnd w1 w1g
+ iref_d=92.7u icref=0.625m dsense=0.8

* derived sizes
.param lrsense  = {(dsense/icref - 35)/129.6*1u}
.param lrref    = {(dsense/iref_d - 35)/129.6*1u}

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

* cascode gate: 0.85 on_h, so no npn13G2 under a cascode sees 1.5 V, even off
xrcg1 on_h cg   gnd rhigh w=0.5u l=10u b=0                 $ 30 kohm
xrcg2 cg   gnd  gnd rhigh w=0.5u l=57u b=0                 $ 170 kohm

* header: every current of the block comes through it
xmhd  rail hg   vcc vcc sg13_hv_pmos w=200u l=0.45u ng=4   $ 0.8 mA at under 40 mV
xcrl  rail gnd  cap_cmim w=50u l=50u                      $ 3.8 pF, holds the rail under the mirror

* off state: rail, reference pin and bases at ground, w1 at the rail
xmkr  rail sd   gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2  $ empties the rail as the header opens
xmki  iref sd   gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1   $ the pin stays near 0 V
xmkv  vb1  sd   gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmkb  bref sd   gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmkw  w1   sd   rail gnd sg13_hv_nmos w=1u l=0.45u ng=1

* ---------------------------------------------------------------------------
* reference mirror
* ---------------------------------------------------------------------------
* Long thin-oxide NMOS in strong inversion: four diode units against four
* copies into rref match to 0.5%, where single npn13G2 units draw 10% each.
xma1  iref iref gnd gnd sg13_lv_nmos w=5u l=4u ng=1       $ 23 uA a unit, 0.25 V over threshold
xma2  iref iref gnd gnd sg13_lv_nmos w=5u l=4u ng=1
xma3  iref iref gnd gnd sg13_lv_nmos w=5u l=4u ng=1
xma4  iref iref gnd gnd sg13_lv_nmos w=5u l=4u ng=1
xmb1  cb   iref gnd gnd sg13_lv_nmos w=5u l=4u ng=1       $ copies into rref
xmb2  cb   iref gnd gnd sg13_lv_nmos w=5u l=4u ng=1
xmb3  cb   iref gnd gnd sg13_lv_nmos w=5u l=4u ng=1
xmb4  cb   iref gnd gnd sg13_lv_nmos w=5u l=4u ng=1
xmt   tm   iref gnd gnd sg13_lv_nmos w=3.3u l=4u ng=1     $ the pair's tail, 15 uA
xmxc  nx   iref gnd gnd sg13_lv_nmos w=2.64u l=4u ng=1    $ 11.6 uA out to iaux; half a unit reads 5% low (narrow channel)
* cascodes from cg keep the copies' drains under 1.3 V whatever their loads do
xmtc  tail cg   tm   gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmx   iaux cg   nx   gnd sg13_hv_nmos w=2u l=0.45u ng=1

* ---------------------------------------------------------------------------
* sense and reference drops, one width so that the ratio tracks
* ---------------------------------------------------------------------------
xrsense rail nsense gnd rppd w=2u l={lrsense} b=0    $ dsense at Qref
xrref   rail nref   gnd rppd w=2u l={lrref} b=0      $ dsense at the four copies
xmcb  nref cg   cb   gnd sg13_hv_nmos w=4u l=0.45u ng=1    $ cascode of the copies

* Qref, one unit at Q1's density
xqref cref bref gnd gnd npn13G2 Nx=1
xmcr  nsense cg cref gnd sg13_hv_nmos w=20u l=0.45u ng=2   $ Qref's Vce near 1 V
xcb   bref gnd  cap_cmim w=5u l=5u                        $ 37 fF, keeps the mirror's gate feedthrough off the loop

* ---------------------------------------------------------------------------
* error amplifier: degenerated pair, mirror load
* ---------------------------------------------------------------------------
xm1   d1   nref   sa gnd sg13_lv_nmos w=10u l=1u ng=2     $ matched pair
xm2   w1   nsense sb gnd sg13_lv_nmos w=10u l=1u ng=2
xrs1  sa   tail gnd rppd w=0.5u l=38u b=0                  $ 20 kohm: low gm, slew of the tail
xrs2  sb   tail gnd rppd w=0.5u l=38u b=0
xpl1  d1   d1   rail rail sg13_hv_pmos w=80u l=2u ng=2    $ thick oxide: w1 reaches ground
xpl2  w1   d1   rail rail sg13_hv_pmos w=80u l=2u ng=2
* Dominant pole, 12 pF, 0.7 of it to the rail: w1 rises with the rail to 0.7 of
* it, so the mirror starts just under its least current of the corners.
xccr  w1   rail cap_cmim w=75u l=75u                       $ 8.4 pF
xccg  w1   gnd  cap_cmim w=49u l=49u                       $ 3.6 pF

* ---------------------------------------------------------------------------
* base-current mirror, 2 units to Qref and 16 to Q1
* ---------------------------------------------------------------------------
xpr1  bref w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1   $ matched units, strong inversion
xpr2  bref w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq1  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq2  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq3  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq4  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq5  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq6  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq7  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq8  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq9  vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq10 vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq11 vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq12 vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq13 vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq14 vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq15 vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xpq16 vb1  w1g  rail rail sg13_hv_pmos w=4u l=4u ng=1
xcvb1 vb1  gnd  cap_cmim w=12u l=12u                       $ 0.2 pF: quiet at 30 GHz, and the mirror charges it in 0.1 us
.ends bias_base_loop
