* ---------------------------------------------------------------------------
* bias_base.spice: mirror base-bias generator for Q1
* ---------------------------------------------------------------------------
* Qref carries Q1's current density, so its collector current is set by a
* loop: the drop it makes across rsense is held equal to the drop that one
* reference copy makes across rref (ratio ic_ref / i_unit), and the error
* amplifier drives vb1 through an NMOS follower. No PMOS exists here, so this
* is how a reference-derived current is sourced from vcc.
* Sizing follows Q1 by one edit of nq1 (and iq1, lfeed if the LNA changes).

.subckt bias_base iref vb1 iaux vcc gnd
xloop iref vb1 iaux vcc gnd w1 w1 bias_base_loop
.ends bias_base

* loop opened at w1 / w1g for the loop-gain bench, closed above
.subckt bias_base_loop iref vb1 iaux vcc gnd w1 w1g
+ nq1=8 nref=1 iq1=5m lfeed=9u na=8 iref_d=92.7u dsense=1.0

* derived sizes
.param icref = {iq1*nref/nq1}
.param iunit = {iref_d/na}
.param lrsense = {(dsense/icref - 70)/256.9*1u}
.param lrref = {(dsense/iunit - 70)/256.9*1u}
.param lballast = {nq1/nref*lfeed + (nq1/nref - 1)*0.2725u}

* reference diode and unit copies
xqa iref iref gnd gnd npn13G2 Nx={na}         $ na emitters: unit current per emitter
xqb nref iref gnd gnd npn13G2 Nx=1            $ one unit into rref
* the tail grows with temperature, as the pair's needed output swing does
xqt tail iref nte gnd npn13G2 Nx=4            $ 4 units less Vt ln 4: about one unit
xrte nte gnd gnd rppd w=0.5u l=5.75u b=0       $ 3.1 kohm, Widlar degeneration
xqp vb1 iref gnd gnd npn13G2 Nx=1             $ one unit keeps the follower alive
xqx nx iref gnd gnd npn13G2 Nx=1              $ one unit out to iaux
* NMOS cascode keeps Qx below 1.25 V whatever sits on iaux
xmx iaux nsense nx gnd sg13_lv_nmos w=2u l=0.5u ng=1  $ 2/0.5 um at 11.6 uA: 0.45 V of Vgs holds Qx near 0.55 V (power bench, tt)

* sense and reference drops, one width so the ratio tracks
xrsense vcc nsense gnd rppd w=1u l={lrsense} b=0   $ dsense at ic_ref
xrref vcc nref gnd rppd w=1u l={lrref} b=0         $ dsense at one unit

* Qref, 1:N of Q1, ballast N x Rfeed from vb1
xqref nsense bref gnd gnd npn13G2 Nx={nref}   $ same density as Q1
xrbal vb1 bref gnd rppd w=0.5u l={lballast} b=0    $ N bars of Rfeed, heads counted

* error amplifier
xm1 d1 nsense tail gnd sg13_lv_nmos w=80u l=1u ng=8    $ weak inversion, long for low DIBL
xm2 w1 nref tail gnd sg13_lv_nmos w=80u l=1u ng=8      $ matched to xm1
xrw1 vcc d1 gnd rppd w=0.5u l=204u b=0                $ 105 kohm, balance
xrw2 vcc w1 gnd rppd w=0.5u l=204u b=0                $ tail x rw = 1.2 V spans w1 range
xcc w1 gnd cap_cmim w=73u l=73u                       $ dominant pole, 8 pF
xcw w1 gnd cparasitic c=5f                           $ loop node wiring

* follower drives vb1
xmh vcc w1g vb1 gnd sg13_lv_nmos w=2u l=0.5u ng=1     $ Vgs lifts w1 clear of the tail
xcvb1 vb1 gnd cap_cmim w=26u l=26u                    $ 1 pF, quiet feed, pole above the loop
.ends bias_base_loop
