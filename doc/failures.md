# Enakora design failures

Each failure met while designing, with its cause and its fix. Figures come from
`signoff sim` runs of the named bench at the named corner on 2026-12-21, on the
schematic unless a note says the core was extracted. The notes of sections 3.5
onwards, 5.4, 5.5, 6.11 onwards and 9 come from runs of 2026-12-22, with the core
extracted and the bias blocks as schematics until section 6's notes drew them.

## 1. LNA

1.1 **The starting load coil resonated far above the band.** With Lc at 100 pH,
the LNA output resonated near 56 GHz against about 80 fF at c2 and gave 2.7 dB at
30 GHz (lna_block, tt). Lc was raised to 350 pH and damped by an rppd across it,
which needs the vcc pin on lna_core.

1.2 **The starting PSNIM capacitor cost noise.** Cex of 50 fF with Q1 at Nx=8 and
5 mA gave 2.05 dB, against 1.75 dB at 14 to 19 fF and 1.88 dB with no Cex
(lna_block, tt). At 625 uA an emitter, Q1's own C_pi already brings the
noise-optimal resistance close to 50 ohm. Cex is 14 fF, with Le 40 pH and Lb
340 pH matched to it.

1.3 **A 2.2 kohm base feed cost 0.25 dB.** A sweep fits NF = 1.68 dB +
0.48 dB kohm / Rfeed (lna_block, tt). Rfeed is 4.7 kohm, which costs about 0.1 dB.

1.4 **A cascode base at a fixed drop below vcc broke the fast_hot window.** At
vdd - 0.25 V, Q1's Vce reached 1.058 V at fast_hot against its 1.0 V budget. The
drop must grow with temperature, and bias_cascode makes vcas from an rppd chain
above a diode for that reason.

1.5 **The LNA's gain pushed Q2 over the Vce limit in the two-tone run.** With the
damping rppd at 118 ohm the LNA gave 17.5 dB into Q3's base, and at -25 dBm per tone
Q2's collector swing took its Vce to 1.528 V at fast_cold (twotone), over the
1.5 V limit. The transistors' static-LO intercept read from those tones was
-19.2 dBm. The rppd is 83 ohm (LNA 15.2 dB at tt, lna_block), which gives 1.406 V and
-16.5 dBm at fast_cold (twotone). Both intercepts were read past the onset of
section 6.

## 2. Balun and quad

2.1 **A large tail device gave 5.6 to 7.5 degrees of phase error.** Q5 at Nx=10
showed 1.95 mS and 26 fF at its collector at 30 GHz, mostly its gm acting through
C_bc and its base resistance (balun_block, every corner). Q5 is Nx=4 with a 21 ohm
emitter rppd, which gives 0.44 mS and 13 fF and 1.1 to 2.0 degrees.

2.2 **A neutralising capacitor traded phase for amplitude.** A cap_cmim from Q3's
base to the tail cut the phase error to 0.4 degrees but raised the imbalance to 1.4
to 2.3 dB, because the inductive degeneration turns the injected current. It was
dropped.

2.3 **Wide switches loaded the balun to a loss.** 16 um switches (Ron 40 ohm) gave
-1.2 dB from Q3's base. The switches are 6 um (Ron 107 ohm), which gives 5.3 dB
(balun_block, tt).

2.4 **The tail mirror ran 17% low.** The 2.5 times current-density step between the
reference and Q5 gave 4.6 mA. The reference's emitter rppd is 318 ohm, which gives
5.53 mA with the ideal reference of the block bench.

## 3. Bias

3.1 **The bias_base loop railed at fast_hot.** Ic(Q1) reached 7.9 mA and then
17.5 mA. The rhigh loads of the error pair shrank at hot and at the bcs corner, so
the follower's gate could not fall far enough. The loads are rppd, sized so that tail
current times load spans the output range, and the follower is narrower.

3.2 **The tail current fell to 0.26 mA at slow_cold.** The rhigh loads grew at cold
and pushed a pair device into triode. The loads are rppd, with NMOS level-shifting
followers ahead of the pair.

3.3 **Finite loop gain spread the currents over the corners.** Ic(Q1) moved -5% to
+10% and itail -11% to +19%. The pair tails now grow with temperature (Widlar
copies), and the pairs are long and in weak inversion. Ic(Q1) stays within -5.3% and
+5.1% of tt (bias_block, every corner, in the first cut's CI run of 2026-12-21), with the
ballast matched to the LNA's 9 um base feed (4.1).

3.4 **A transient from zero initial conditions failed at the cold corners.** With
`uic`, npn13G2 self-heating stalled at the first step ("timestep too small"). The
power-up transient starts from an operating point with vcc at 0 V and the reference
on.

3.5 **A larger base-feed drop ran out of headroom at slow_hot.** Q1's weight in
Ic(Q1)'s spread falls as the Ib drop across its feed grows (5.5), but the drop grows
2.7 times from tt to slow_hot with the HBT's gain. With the feed at six bars of
Rfeed the follower's gate stood at 1.70 V under a 1.86 V rail and the loop's DC gain
fell to 14 dB at slow_hot (power, loops, every corner); five bars left 0.26 V. The
base-current mirror of 5.5 drops the feed resistor altogether.

3.6 **The error pair's offset came from its drains, not its gm.** The bias_base
loop settled with nsense 7 to 23 mV from nref, 1 to 3% of Ic(Q1), whatever the
pair's source resistors (3 to 10 kohm) and whatever its length (1 to 4 um). A DC
sweep at tt gave the pair equal currents with 7 mV between its gates: the mirror
load held its two drains 0.2 to 0.6 V apart, and the thin-oxide NMOS moves about
40 mV per volt of drain, an intrinsic gain near 27. The offset is a systematic
one over the corners, within the q1_current row's window; no cascode fits the
headroom under the hv PMOS load's 0.9 V.

3.7 **Qref ran hotter than Q1.** With dsense at 0.75 V, Qref's Vce reached 1.4 V at
fast_cold against Q1's 0.92 V, so its self-heating (9.7 K against 7.2 K) took
Ic(Q1) to 4.46 mA, 11% low (power, fast_cold). A unit heats as Q1 does near 1.23
times Q1's Vce; dsense of 0.9 V put it there. With the base-current mirror the
ratio no longer rests on Vbe, dsense is 0.8 V, and a cascode from cg sets Qref's
Vce near 1 V.

3.8 **The bias_base loop had 42 degrees at fast_cold.** With 8 pF of compensation
the loop crossed 0 dB at 7.5 MHz (loops, fast_cold). 12 pF, 0.7 of it to the rail
(9.4), gives 57 degrees there and 74 to 84 elsewhere.

3.9 **The loop-gain bench saw a plateau near 0 dB above 40 MHz.** The mirror's
gates couple into Qref's base through its gate-drain capacitance, and Qref's gain
carries that on to nsense. 37 fF of cap_cmim on bref takes the plateau to -15 dB.

3.10 **Half a mirror unit gave less than half a unit's current.** The NMOS
reference's copy out to iaux was drawn 2.5 um wide against the 5 um units, and the
block's iaux_per_iref row read 0.1188, 0.1129, 0.1164, 0.1216 and 0.1229 against
0.119 to 0.131 (signoff run signoff/bias_base.toml, extracted, the schematic the
same to five digits, 2026-12-22): a narrow channel carries less current per width.
A full 5 um unit read 0.244 to 0.262 against 0.25 (scratch copies of the block
bench). The copy is 2.64 um wide: 0.1260, 0.1201, 0.1234, 0.1289 and 0.1300
(signoff run signoff/bias_base.toml, extracted, 2026-12-22). The row's window is
only 1.2 times the spread over the corners, which a narrow device's threshold
brings; a copy of whole units on both sides would track better.

## 4. Join

4.1 **The Qref ballast did not match the LNA's base feed.** bias_base was sized for
a 4 um Rfeed while the LNA's is 9 um, so the Ib.R drops no longer tracked. The
ballast follows a 9 um Rfeed. The slip was the planted fault ballast_mismatch,
which took Ic(Q1) to 3.92 mA at tt (power, on a copy with the fault's patch
applied). The base-current mirror of 5.5 has no ballast, and the fault went with
it; sense_sheet (xrsense given a 1 um bar's length) takes its place.

4.2 **The noise bench's block map missed two coils.** The post refused the
degeneration coils, which belonged to no block, so the map gives them to the balun.

## 5. Mismatch

5.1 **Q3's collector-base capacitance set the phase-error spread.** The kit draws
one area factor for each npn13G2 instance, with a sigma of 10% whatever its Nx,
and scales every junction capacitance, saturation current and resistance of the
device with it. Each device or group was put in mismatch alone (the kit's instance
parameter mm_ok=0 on all the others, the other model libraries nominal) in copies of
the ac deck, over the same 30 seeds (ac, tt, schematic with the 6 fF tail, 2026-12-21).
With Nx=8 the phase error over the band spread as the table below gives.

| in mismatch | sigma (deg) | worst (deg) | sigma of the signed error at 30 GHz (deg) |
|---|---|---|---|
| Q3 and Q4 | 1.32 | 4.98 | 1.60 |
| Q3 alone | 1.31 | 4.80 | 1.39 |
| Q4 alone | 1.00 | 3.67 | 1.03 |
| Q5 and Qr (tail mirror) | 0.32 | 2.43 | 0.29 |
| quad switches | 0.18 | 2.16 | 0.16 |
| every resistor | 0.06 | 2.02 | 0.06 |
| bias_base bipolars | 0.05 | 2.07 | 0.05 |
| bias_cascode bipolars (vbb, itail) | 0.005 | 1.91 | 0.005 |
| bias_cascode MOS | 0.002 | 1.90 | 0.002 |
| Q1 and Q2 | 0.002 | 1.90 | 0.001 |
| every capacitor | 0.001 | 1.90 | 0.002 |

Qr alone gave 0.007 deg, so Q5's own draw is the tail's share. With nominal models,
Q3 at 1.1 times its area moved the error by -1.44 deg, and its base-collector
capacitances alone (cbco, cjc, cjep) scaled by 1.1 moved it by -1.43 deg. Its
current, C_be, substrate capacitance and resistances moved it by 0.3 deg or less
each. Q3's C_bc feeds the LNA output straight into c3 in quadrature with the signal
current. On Q4's side, 1.5 fF more at c4 moved the error by +1.0 deg.

5.2 **Q3 and Q4 are Nx=4, and a MIM capacitor balances the phase.** Halving Nx halves
C_bc and its spread, but alone it moved the nominal error at tt from 1.90 to 4.65 deg,
because Q3's C_bc had cancelled part of the tail's error. A 1.7 um cap_cmim (4.6 fF)
from Q3's base to its collector gives that feed back, with the kit's 1% MIM matching.
The table below gives each trial of the ac deck at tt over 30 fixed seeds and over
300, on the schematic. The Nx=6 and Nx=5 rows were run on copies of the deck, so
their 30 samples differ from those of signoff's netlist.

| Q3, Q4 | Cf | mean+3 sigma, 30 (deg) | worst, 30 (deg) | mean+3 sigma, 300 (deg) | worst, 300 (deg) |
|---|---|---|---|---|---|
| Nx=8 | none | 5.74 | 4.68 | 6.70 | 7.22 |
| Nx=8 | 1.1 um | 5.05 | 4.18 | | |
| Nx=6 | 1.3 um | 4.19 | 3.69 | 4.35 | 5.25 |
| Nx=5 | 1.4 um | | | 3.87 | 4.80 |
| Nx=4 | 1.7 um | 2.90 | 2.37 | 3.17 | 3.46 |

On the schematic with the 1.7 um Cf, the nominal error was 0.86, 1.09, 1.04, 0.96
and 0.99 deg at tt, slow_cold, slow_hot, fast_cold and fast_hot (ac). At slow_hot
the 30 samples gave 4.03 deg for mean plus three sigma and 3.44 deg at worst,
against 8.59 and 6.98 deg with Nx=8. Note 5.3 gives the figures on the extraction.
The price is noise and swing. NF at slow_hot rose from 3.12 to 3.32 dB, with the
balun's share from 7.8% to 11.8% (noise). Q2's two-tone Vce at fast_cold rose from
1.405 to 1.422 V (twotone), and Q5's operating Vce at tt fell from 0.595 to 0.565 V
(power). All runs are of 2026-12-21.

5.3 **Cf tuned on the schematic overshot on the extraction.** With the drawn core
and Cf at 1.7 um, the nominal error at tt was 3.35 deg and the worst of the 30
samples 5.61 deg (ac, tt, extracted, 2026-12-21), because the extraction adds about
0.5 fF of wiring from b3 to c3 and other small feeds that the schematic's wire
loads did not have. The phase moves about 1 deg per fF of feed. Cf is 1.15 um, the
least MIM area that the rules allow (MIM.f), which gives 1.08 deg nominal, 3.18 deg
at worst and 3.63 deg for mean plus three sigma at tt, and 3.27 and 3.42 deg at
slow_hot (ac, extracted, 2026-12-21). Sizes of 1.3 and 1.5 um gave 1.62 and
2.43 deg nominal.

5.4 **One bias draw in 300 stalled both loops at slow_hot.** The landed design's
power bench with 300 fixed-seed samples at slow_hot (`signoff sim -j 8
signoff/enakora.toml power --corner slow_hot --samples 300`, core extracted, bias
blocks as schematics) put three samples outside 3 to 7.5 mA: sample 177 at 8.98 mA,
and samples 202 and 66 at 2.93 and 2.94 mA. In sample 177 the reference diode Qa
(one instance, Nx=8) drew 0.693 of its area (-3.1 sigma) and the copy Qb 1.217
(+2.2 sigma), so Qb carried 1.76 times its unit current and asked 1.76 V across
rref of the 1.9 V supply. Qb left its active region first (Vce 0.094 V), and with
it the pair's tail Qt (0.013 V), the unit out to iaux Qx (0.006 V) and Qref
(0.17 V). The amplifier lost its tail and drove vb1 to the top; with no iaux the
tail loop fell, Q5 carried 0.31 mA and Q3 0.15 mA. Over the 300 samples Ic(Q1)
spread with a sigma of 16.0% of its mean. The cause is the ratio of the two single
instances, 14% sigma, times a 1.0 V drop at a 1.9 V supply. The reference became
48 diode units against 48 copies, each its own instance (2.0% sigma on the ratio),
with a 0.8 V drop and hv cascodes on the copies' and Qref's collectors, and then an
NMOS mirror of four 5 by 4 um thin-oxide diode units against four copies, each its
own instance (5.5, 3.10). The first `make yield` of the new design found 193
stalls in 300 at slow_cold, all from bias_cascode's g2 within 50 mV of its rail
(9.7). After that fix, and with all three blocks extracted, `make yield` of
2026-12-22 05:13 UTC records no stall and no sample outside 4.25 to 5.75 mA in the
600: Ic(Q1) spans 4.520 to 5.095 mA at slow_cold and 4.482 to 5.056 mA at
slow_hot, and g2 keeps at least 0.126 V from its rail (records/yield.md).

5.5 **Q1's current spread wide under mismatch.** Over the 30 samples at tt Ic(Q1)
had a sigma of 16% of its mean, because Q1's and Qref's own draws and the
reference pair's ratio each moved it by several per cent. Three designs were run
(power, tt, 30 samples; the shares come from benches/q1_spread.py, which reruns
every sample with one group drawn at a time):

| design | sigma/mean | Q1 | Qref | Qa | Qb |
|---|---|---|---|---|---|
| 131 mV of feed drop, 24 + 24 units, two Qref units | 5.64% | 3.48% | 2.68% | 1.83% | 1.85% |
| 164 mV of feed drop, 48 + 48 units, two Qref units | 4.58% | 3.18% | 2.46% | 1.45% | 1.47% |
| base-current mirror, 48 + 48 units, one Qref unit | 3.05% | 1.70% | 1.72% | 1.43% | 1.44% |
| base-current mirror, NMOS reference 4 + 4 units, one Qref unit, all blocks drawn | 2.35% | 1.68% | 1.46% | 0.21% | 0.22% |

In the last line Qa and Qb are the NMOS reference's diode units xma and copies
xmb (sg13_lv, 5 by 4 um).

The feed drop could not go further (3.5): Q1's weight was 0.35 at 131 mV, not the
0.57 at 34 mV that a 44 mV intrinsic term predicts, so the term is nearer 70 mV.
The third design drives Qref's base with a current from two hv PMOS units and
gives Q1 eight times that current from sixteen more; the kit draws no gain
mismatch, so Q1 copies Qref whatever the area of either, and what is left of
their shares comes from the gain's dependence on current density. The fourth
design replaces the npn13G2 reference units, 10% sigma each, by long thin-oxide
NMOS in strong inversion (3.10), and runs with all three blocks extracted
(`make q1-spread` of 2026-12-22, 30 samples at tt; the base-current mirror's
sixteen and two PMOS units give 0.68%, bias_base's resistors 0.43%, and the
root sum of squares of every group is 2.40%). The q1_current_spread row holds the
figure at most 5%; the CI run reads it as 2.35%.

## 6. Layout

6.1 **LVS refused the schematic's wire loads.** The cparasitic lines of lna_core
and balun_core are ideal elements, which no layout can match (signoff run
signoff/core.toml --only lvs, 2026-12-21). They are removed; the extraction's
wire capacitance replaces them.

6.2 **The feed resistors' via stacks missed their stubs.** Rb3's and Rb4's stacks
were placed at the stub height of the 9 um Rfeed, which left 0.133 um2 stubs and
0.005 um notches (M2.d, M2.b; signoff run signoff/core.toml --only drc,
2026-12-21). A stub sits l/2 + 0.055 um from the centre; the stacks moved onto it.

6.3 **Cop's plate beside Cc's coupled outp to b3.** With a 0.6 um gap between the
two bottom plates, outp to b3 was 1.58 fF against 0.06 fF for outn to b4
(signoff extract signoff/core.toml fe_core, extracted, 2026-12-21). Cop and Con
moved out by 3 um: 0.27 fF.

6.4 **Ground reached several rings only through the substrate.** The guard rings
of RLp, RLn, Rd and Rfeed had no metal to gnd, and Cdec's, Cb4's and Cr's
bottom plates met on a 0.6 um Metal5 strap. A ground bus now joins every ring,
every grounded plate, R5's and Rr's lower stubs and a 12 um gnd pin: 3 um Metal1
under Q3 and Q4 and under R5, Metal1 with Metal2 or Metal4 elsewhere, and one
Metal5 sheet of the three plates. The straps under Q3 and Q4 add 0.49 fF to
b3, 0.35 fF to b4, and 0.17 and 0.16 fF to c3 and c4 (signoff extract
signoff/core.toml fe_core with and without them, extracted, 2026-12-21).

6.5 **b4 reached Cb4 by a 23 um TopMetal1 run.** b4 had 13.9 fF against 10.6 fF
on b3 (signoff extract signoff/core.toml fe_core, extracted, 2026-12-21, Q3 and
Q4 at Nx=8). Cb4 moved up beside Q4, just below b4's bar, which leaves 3.3 um of
TopMetal1: b4 12.80 fF and b3 11.55 fF (same run, extracted, 2026-12-21). b4's
figure holds Cb4's own 30 um top plate and its neighbours, 1.26 fF of it to Cr's
plate on itail. A 20 um Cb4 drawn in its place read 8.63 fF (signoff run
signoff/core.toml --only pex, extracted, 2026-12-21).

6.6 **Magic drew Cf at 2 um and shorted b3 to c3.** Magic's cap_cmim generator
has a 2 um minimum and drew the 1.7 um Cf at 2 um without an error. Its bottom
plate then reached b3's Metal5, 0.3 um away (signoff run signoff/core.toml
--only lvs, 2026-12-21: 8 cap_cmim in the layout, 9 in the schematic, b3 and c3
one net). The generator is now given the kit's 1.14 um minimum.

6.7 **A small Cf had no top contact.** Magic draws the top contact 0.2 um inside
the MIM, so no Vmim fits under 1.54 um. From 1.15 to 1.45 um, Cf's top plate
floated (signoff run signoff/core.toml --only lvs, 2026-12-21). With
cap_surround 0, the cut keeps the kit's 0.36 um of MIM around it (MIM.d). 1.14 um
itself fails MIM.f (1.2996 um2, under 1.30 um2). Every size from 1.15 to 3.0 um
then passed DRC, and LVS differed only in Cf's size (signoff run
signoff/core.toml --only drc,lvs, Cf edited in the size table, 2026-12-21).

6.8 **TopMetal1 at Cf's plate was too narrow.** A TopMetal1 bar that ended partway
along the plate failed TM1.a. So did one whose corner lay 1.62 um from the
plate's corner, measured diagonally (signoff run signoff/core.toml --only drc,
2026-12-21). The bar's bottom edge now lies on the MIM's fixed bottom edge, and
its left end lies past the widest small plate.

6.9 **The top plates of Cb4 and Cc faced those of the output caps.** With Cb4
beside Con, b4 to c4 was 0.66 fF. That is wired collector-base capacitance on
Q4, which works against Cf. c2 to c3 was 0.50 fF (signoff extract
signoff/core.toml fe_core, extracted, 2026-12-21). Mirrored grounded TopMetal1
shields on Metal5 strips now stand between them: b4 to c4 0.10 fF and c2 to c3
0.04 fF. c3 and c4 each gain about 1.5 fF to gnd and 1 fF in total (same run).

6.10 **c2's pin line ran under Cop's lower edge.** c2 to outp was 0.14 fF (signoff
extract signoff/core.toml fe_core, extracted, 2026-12-21). Rd is turned over so
that vcc's line runs between them: 0.025 fF (same run).

6.11 **Magic drew the large capacitors at 30 um.** Its cap_cmim generator caps w
and l at 30 um unless told otherwise, so the 32 to 75 um capacitors of the bias
blocks came out as 30 um squares. Giving it `wmax 75 lmax 75` draws them at size.

6.12 **Joined gates came too close to the drain and source stubs.** With
`conn_gates 1` the generator's Metal2 gate bar sat 0.105 to 0.15 um from the stubs
(M2.b). `viasrc` and `viadrn` of 80 to 90% shorten the stubs enough.

6.13 **A gate contact on one side only broke the implant rules.** Without the
bottom (or top) gate contact, a MOS's guard-ring pSD comes too close to its gate
(pSD.i, pSD.j). Both contacts stay, and the small unused pads are grown outward on
Metal2 to the minimum area.

6.14 **Narrow via stacks wrote no cut.** A 0.3 um stack leaves a 0.18 um box after
the 0.06 um inset, and Magic writes no via for it: three drains of bias_base were
open while DRC passed, and only LVS found them. Stacks are at least 0.32 um, or
single 0.2 um via boxes.

6.15 **A label took Magic's current box.** `label` marks the box left by the last
via stack, which sat on the ground strap, and LVS found itail shorted to gnd.
Labels are placed at explicit points.

6.16 **A well reached a resistor.** The 81 um PMOS array's n-well ended 0.16 um
from xrref (NW.c, NW.f, TGO.b, pSD.c). The loop's devices moved 2 um away.

6.17 **A via stack's helper drew no Metal3.** `sv 3 4` draws Metal4 and the cut
only, and two Metal3 lines of bias_base began at the via's centre, so the cut was
not enclosed (V3.c1). The lines run 0.15 um past the via.

6.18 **A ground stack sat on a resistor end's own cuts.** In bias_base, the stack
put over RCG2's west end overlapped the end's Via1 cuts (V1.b). It moved west of
the end, with a Metal1 link back to the ring; the end's Metal2, then alone, was
grown to the minimum area (M2.d).

6.19 **Two capacitors side by side were too close on TopMetal1.** With their
ground plates touching, CRL's and CHG's top plates stood 1.6 um apart against the
1.64 um of TM1.b. CHG moved 0.25 um, and a Metal5 strip joins the ground plates.

6.20 **Metal1 straps left notches at guard rings.** In bias_cascode, the strap from
the sinks' ring to the gnd riser began inside xms4's ring and ended 0.1 um from
another strap (M1.b); it is drawn from the ring's inner edge. In bias_base, the
strap from MX's ring up to MXC's ended at the ring's old inner edge, and when MXC
grew from 2.5 to 2.64 um (3.10) it stood 0.07 um into the ring's opening (M1.b,
signoff run signoff/bias_base.toml, 2026-12-22); it ends at the new edge.

6.21 **Two layout builds at once removed each other's PCell files.** The kit's
KLayout PCell library writes each preprocessed module to the temporary folder under
a fixed name and deletes it after import. The planted faults' builds run together,
and in the clean-clone CI run of 7819e55 the fault tail_sense_width's build of
bias_cascode_loop failed with "No such file or directory:
'/tmp/bondpad_code_pre.py'", so signoff counted the fault as not caught. Each run of
layout/npn_cells.py now takes a temporary folder of its own.

## 7. Intercept

Figures marked (sweep) come from ngspice runs of a scratch copy of the whole
circuit at tt, on the schematic, on 2026-12-21. Each run holds one static-LO copy
for each tone level from -31 to -21 dBm in one transient, with a 0.25 ps step and
reltol 1e-5, and reads the 0.5 to 2.5 ns window. At -38 dBm the intercept as
designed is the twotone bench's, the altered copies' come from runs of those copies
alone with a 0.1 ps step and reltol 1e-6, and the current and swing from a two-copy
run with a 0.25 ps step.

7.1 **The intercept was read where the circuit is no longer cubic.** The twotone
bench took its intercept from the -25 dBm tones. There IM3 rose with a slope of 5.4
to 5.8 and the fundamental was 0.3 dB compressed (sweep). The -25 dBm reading was
-11.9 dBm at tt and -16.4 dBm at fast_cold, against -5.5 and -7.3 dBm from -38 dBm
tones (twotone, each corner). The bench now reads the intercept from -41 and -38 dBm
runs and fails unless the IM3 slope between them lies within 3 +- 0.2. The -25 dBm
run stays for the collector stress.

7.2 **The balun's pair runs out of tail current near -28 dBm per tone.** An
emitter-coupled pair cuts one side off when its differential base swing reaches
Itail |Ze|, with Ze the emitter impedance of one side. At tt Q5 carries 5.2 mA and
Ze = 9.9 + 2.0 + j30.2 ohm (re at 2.6 mA, the coil's loss, 160 pH at 30 GHz), so
the limit is 169 mV. The sweep shows Q3 pinched off at the envelope peaks.

| tones (dBm) | IIP3 (dBm) | least Ic(Q3) (mA) | peak Q3-Q4 base swing (mV) |
|---|---|---|---|
| -38 | -5.47 | 1.90 | 53 |
| -31 | -6.73 | 1.04 | 123 |
| -28 | -8.20 | 0.45 | 176 |
| -25 | -11.96 | -0.05 | 256 |
| -21 | -14.22 | -0.16 | 433 |

At -25 dBm Q3 swings from cut off to 5.54 mA, about the whole tail, and Q4 falls
to 0.06 mA. Two altered copies move the onset with the limit, as the next table shows
(sweep). The larger tail raises itail_t of bias_cascode from 0.57 to 0.80 mA; the
other copy has 80 pH degeneration coils.

| copy | Q5 (mA) | Itail \|Ze\| (mV) | IIP3 at -38 / -31 / -28 / -25 / -21 dBm |
|---|---|---|---|
| as designed | 5.2 | 169 | -5.47 / -6.73 / -8.20 / -11.96 / -14.22 |
| larger tail | 7.1 | 223 | -4.76 / -4.12 / -3.26 / -2.93 / -10.45 |
| 80 pH coils | 5.2 | 97 | -11.63 / -13.96 / -16.34 / -17.28 / -15.04 |

In each copy Q3's least current falls to about 0.45 mA where the swing first
exceeds the limit (-28, -25 and -31 dBm). Nothing else saturates at -25 dBm: Q1,
Q2 and Q5 keep at least 0.82, 0.90 and 0.47 V of Vce. The LNA's output, read at
Q3's base, gives an intercept of -3.5 dBm at -38 dBm and -6.2 dBm at -25 dBm as
designed, but -3.4 dBm at -25 dBm with the larger tail, so its rise is Q3's base
current stopping.
The design is not changed. The IIP3 row binds on the model at -18 dBm, and the
low-level intercept keeps about 10 dB over that at every corner (twotone).

7.3 **A coarse time step read the low-level IM3 wrong.** At -41 dBm IM3 sits 70 to
80 dB under the tones. With a 0.5 ps step the -41 dBm intercept read 2.4 dB low at
tt, and at slow_hot a 0.25 ps step read it 0.2 to 0.9 dB off with reltol 1e-5 or
1e-6 (scratch copies of the twotone deck). The low-level run takes 0.1 ps and reltol
1e-6, which agrees with 0.05 ps and reltol 1e-7 within 0.03 dB at tt, slow_cold and
slow_hot.

7.4 **A slope check on both products failed slow_hot.** At slow_hot the upper
product (31.5 GHz) grows with a slope of 2.29 between -41 and -38 dBm, and its
intercept is 2.7 dBm, 3.9 dB above the lower one (twotone, slow_hot). The signal at
Q3's base alone gives -3.5 and -3.8 dBm (scratch copy, 0.1 ps step), so the
balun's IM3 partly cancels the LNA's, and the remainder is not yet cubic. The check
now holds the product that sets the intercept and prints both slopes. At slow_cold
the checked slope is 2.84, inside the band by 0.04. The intercept there rises from
-8.41 dBm at -47 dBm through -8.32 and -8.16 dBm to -7.91 dBm at -38 dBm, with
slopes of 2.94, 2.90 and 2.84 (scratch copies of the twotone deck at slow_cold,
0.05 ps step, reltol 1e-7), so the -38 dBm figure reads about 0.5 dB high there.

7.5 **The checked slope left its window at slow_hot.** With both bias blocks
extracted the lower product's slope from -41 to -38 dBm was 2.799 at slow_hot, and
the twotone bench failed there (full `signoff run` of 2026-12-22). A finer run of
the same pair (0.05 ps, reltol 1e-7) gives 2.814, so it is the circuit, not the
step: the balun's IM3 partly cancels the LNA's there, and the remainder is not yet
cubic at -41 dBm. Pairs lower down read, at 0.1 ps and reltol 1e-6, 2.884 from -44
to -41 dBm and 2.958 from -47 to -44 dBm, and at 0.05 ps and reltol 1e-7 3.024
from -47 to -44 dBm (scratch copies of the twotone deck at slow_hot). At 0.1 ps
the -44 dBm intercept reads 0.11 dB under the finer run, and the -47 dBm one 0.21
dB, so -47 dBm would need the finer step, twice the time. The bench now reads
the intercept from -44 and -41 dBm tones at 0.1 ps; the window stays 3 +- 0.2.

## 8. Behavioural model

Figures come from the model bench (`signoff sim signoff/enakora.toml model`) on the
extracted core on 2026-12-21, at tt unless another corner is named, and from
scratch copies of its decks and of the model's fits run on that bench's data.

8.1 **The output alone was not a Norton source.** The first model drove the quad
from each output's own Norton current and impedance. Its static-LO gain at 30 GHz
read 22.38 dB against the circuit's 22.11 dB, and the n side's imbalance and phase
error twice the circuit's. With one output driven and the other shorted, the
current into the shorted output was 23 % of the driven output's own admittance
(3 % the other way): the collector's voltage reaches Q3's base through Cf and the
pair turns it into current on both sides. The model now carries the two cross
admittances, each a lag-basis fit over the band, and its static-LO gain reads
22.09 dB.

8.2 **Three lag terms could not follow the LNA's group delay.** v(c2)/v(rfin) has
26 ps of group delay across the band at a nearly flat 19.0 to 19.25 dB. A fit with
the LNA's three lag terms at 30 GHz left 0.38 dB and 0.5 deg over the band, 0.2 dB
at 30 GHz; a second-order all-pass ahead of it or a basis of 30 GHz resonators left
0.13 to 0.37 dB. Five lag terms leave 0.013 dB and 0.28 deg, and the fit error is
printed at every corner (lna_fit_err_db).

8.3 **The output network's fit stopped in a network that had lost a branch.** At
fast_cold and fast_hot the bench failed: the output impedance fit was 5.6 % and
5.2 % off in the band. The fit had run lt down to 1e-150 H or rt to 1e-300 ohm,
where the steps become too small to settle, and the start that led to the physical
network (about 0.55 pF, 29 fF, 145 ohm and 0.42 nH on the n side, the collector's
load coil and resistor) was dropped because it had not settled within 400 steps.
The fit now holds every element inside bounds far wider than any output's, runs up
to 2000 steps and judges each start where it stops. The in-band error is then 0.5 %
on the n side and 1.6 to 3.7 % on the p side, whose feedback through Cf the five
elements follow least well; over 1 to 100 GHz the p side stays up to 24 % off. The
bench fails past 5 % in the band or 25 % rms over the range, and prints both.

8.4 **The quad's own distortion would be counted twice.** The third-order term is
fitted on the circuit driving the quad, so it holds the quad's distortion too. The
model into the static-LO quad read -7.89 dBm against -5.61 dBm into 100 ohm from
each output (the tt card, its two-tone deck rerun with the quad in place). The
model's intercept is read into the resistors; the two-tone record drives the same
load.

8.5 **Degeneration coils ten times small did not fail the intercept row.** The
slip first chosen for the model's circuit fault was Ldp and Ldn at 16 pH. Its cubic
intercept from the compression run (the four levels from -40 to -29 dBm) read
-15.9 dBm at tt, -12.7 dBm at slow_cold and -17.0 dBm at fast_hot, above the
specification's -18 dBm; with the coils at 0.16 pH it read -16.7 and -17.6 dBm at
tt and fast_hot. Why the pair stays this linear without its coils was not run
down. The design was not changed.
The planted fault is instead the tail's sense resistor drawn 0.5 um wide, the
width of the other feeds in bias_cascode, at the length computed for 2 um: the
tail falls to a quarter, the cubic intercept to -21.8, -22.6 and -21.1 dBm at tt,
slow_cold and fast_hot, and the model bench at tt read -23.7 dBm with its gain
agreement still 0.05 dB. The gain at 30 GHz stays 18.4 dB, so only the intercept
row catches it.

## 9. Power-down

9.1 **Switched headers put the rail on devices that were still off.** The first
power-down cut opened each block's header at once. At turn-on the rail reached vcc
while the reference copies and Qref were still off, so their collectors followed it
(Qb and Qref at 2.0 V Vce), and the tail loop's pass device saw 2.0 V from gate to
drain (standby, tt). At turn-off the reference stopped before the rail fell, and Qb
saw 1.72 V. The header's gate now falls through 100 kohm and 1.5 pF, a pulldown
empties bias_base's rail as it opens, and hv cascodes, their gates at 0.85 on_h,
hold the copies' and Qref's collectors under 1.3 V whatever their rail does.

9.2 **A rail pulldown in bias_cascode drained the hold.** The rail met vcas through
the chain's top resistor, so pulling it down took vcas from the hold to 0.66 V, and
Q3 and Q4 saw 1.86 V at turn-off (standby, tt). The chain has its own header, and
bias_cascode's rail is left to fall.

9.3 **A leak through the chain's foot turned Q5 on at fast_hot.** With the chain
opened at its foot, the held nd fed the foot's devices, and through them the rail
and the pass device fed itail: Q5 drew 2.9 uA and the off current reached 6.2 uA
(standby, fast_hot). itail is held at ground while off, and the chain opens below
vbb, so that nd falls to ground through Qd.

9.4 **vcas rose before Q1 conducted, or sagged after.** Q1's Vce is cm, about vcas
less a small Vbe while Q1 is off. When vcas reached its on value before bias_base
turned Q1 on, Q1 saw 1.6 V at fast_hot; when the chain came late, Q2's and Q3's base
currents pulled the 2 uA hold down and Q2 saw 1.56 V (standby, fast_hot). The hold
is 0.72 vcc, which Q1 stands off and Q2 stands on; the chain's switch and both of
bias_cascode's headers follow a gate that opens after bias_base's, and itail comes
with the chain. cvb1 is 0.2 pF, so that the mirror charges Q1's base in 0.1 us. The
greatest Vce through both edges is then 1.41 V (fast_hot).

9.5 **Newton's operating point failed at some corners.** After the enable logic came
into the bias blocks, the ac, noise, function and two-tone benches at fast_cold and
the stability bench at slow_hot and fast_hot failed their operating point: gmin
stepping, source stepping and the transient start all failed, with Q3 named. Any
small change to the circuit moved the failure elsewhere; the logic as ideal sources
converged. pivtol 1e-11 cleared all but one case, and skipping to the transient
start cleared all but ran over 10 minutes under the two-tone bench's reltol of
1e-6. gmin of 1e-11 S cleared every case and every corner since, and is the
configuration's option.
With both bias blocks extracted the stability bench, which solves two copies of
the IP at once, failed again: at fast_hot every method failed, and at slow_hot
only ngspice's transient fallback converged (full `signoff run` of 2026-12-22).
An optran power-up first in the deck (100 ns steps, 5 us ramp) cleared fast_hot
but failed slow_hot, and with 10 ns steps and a 2 us ramp it ended at a false
point: the reference source gave 0.5 uA of its 100 uA, the pin sat at 65 mV and
the two copies drew 2.9 mA in all, against 21.8 mA (scratch copies of the
stability deck at slow_hot). A 1 Tohm shunt on every node converged slow_hot at
the true point (pin 0.592 V, 94.1 uA delivered, 21.8 mA, as the power bench) but
not fast_hot. Newton's point stays fragile: with 10 Gohm (0.2 nA at 2 V) four
corners converge and slow_cold takes the transient start; with 1 or 3 Gohm, 100
Gohm, node guesses on the enable logic, or gmin of 1e-10, some other corner falls
back or fails, and the failures show a singular matrix at the quad's switches and
a NaN in the npn13G2 self-heating (scratch copies of the stability deck at each
corner, 2026-12-22). At slow_cold the transient start lands on the true point:
22.77 mA for the two copies, against 22.80 mA with Newton's point under another
shunt, and twice the power bench's 11.40 mA. The deck keeps 10 Gohm, and the
post now fails unless the two copies draw 18 to 30 mA at the kick run's start,
which the false point of 2.9 mA does not.

9.6 **The power bench's start failed two mismatch samples.** At t = 0 vcc is 0 V and
many nodes have no DC path; two of 30 samples at tt failed the operating point, and
one the ramp ("timestep too small" at 0.78 us). A 1 Tohm shunt on every node and
trtol=1 in the power, standby and yield decks clear them.

9.7 **g2 sat at its rail at slow_cold.** bias_cascode's header dropped 47 mV at
0.7 mA at ss and -40 C, and g2 came within 47 mV of the rail: 193 of the 300
samples of the first `make yield` at slow_cold counted as stalls, and the loop's DC
gain was 6 dB. A 200 um header and a 40 um pass device give 128 mV. xm4's Vds then
reached 1.3175 V at turn-on at slow_cold, against 1.32 V; wider followers (40 um)
and smaller sinks (4 um) lift the pair's source, and it is 1.27 V.

9.8 **The drawn bias blocks made CI too slow.** With both bias blocks extracted the
clean-clone CI run of 7819e55 spent 924 s on the whole circuit's benches, where the
run of d100e18 had spent under 4 minutes in all. Its benches' run folders add up to
6443 s, 3407 s of them the model bench at five corners (745 s at the longest
corner) and 1953 s the two-tone bench; the planted faults run the model bench at
two corners twice more, on the clean copy and on tail_sense_width's. The model
bench's single-tone compression run was eight 2 ns runs at a 0.1 ps step, 49 s
each at tt. The three levels above the cubic's four now take 0.25 ps, which reads
the -25 dBm gain 0.008 dB from 0.1 ps in 22 s, and the -11 dBm level is gone, since
-16 dBm already lies past the 1 dB point at every corner (-17.6 to -19.8 dBm):
the model bench at slow_hot took 332 s alone, and its 1 dB point moved 0.009 dB
(`signoff sim signoff/enakora.toml model --corner slow_hot`, 2026-12-22).

9.9 **The planted model fault was not counted, and took 15 minutes.** In the
clean-clone CI run of 001c2e7 the fault tail_sense_width took the model's intercept
to -23.3, -24.4, -20.1 and -22.1 dBm at tt, slow_cold, slow_hot and fast_hot,
against -18 dBm, but at fast_cold the faulted circuit's cubic fit left 0.104 dB of
residual, past the bench's 0.1 dB, so the bench failed there. The pending row
enakora:spec:*, kept for signoff's "met on the schematic" label, turned that error
into an open item, and signoff found no item that went from pass to fail. The
fault also reran the model bench at every corner two at a time, 15 of the run's
26 minutes. The label's row and the antenna row now have keys of the project's
own (nothing fails under either, and signoff asked for both to go), and the fault
fails the new row iip3_typical, the model's intercept at tt alone, with the same
-18 dBm limit. In the clean-clone CI run of a3820d1 the three faults of enakora
were caught in 299 s, and the whole run took 18 min 17 s.


## 10. Capacitive mixer (mode 3), first cut

Figures in this section are from `signoff sim signoff/enakora.toml BENCH --corner tt
-j 1` on 2026-12-22, with the five mode-3 benches listed in a working copy of
signoff/enakora.toml (they are not listed in the committed one, and CI does not run
them): cap_mixer as its schematic, fe_core and both bias blocks as their
extractions. No other corner was run.

10.1 **The chain's noise figure is 14.1 dB at tt, against the 6 dB budget.**
cm_noise's estimate (its deck says how it is formed) splits the noise factor of
25.6 into the front end's own 1.61, the image band's 2.09 (nothing ahead of the
mixer rejects 28 GHz) and the mixer's IF-side noise 21.9: the 5 kohm IF loads and
the tap resistors, seen through a mixer conversion of -16.7 dB from the balun's
pair to the IF. The double-sideband figure is 10.5 dB. Cause: the lv-gate
varactor's conversion loss and the low IF load. Not fixed yet. By the
estimate's own terms, the front end and the image band alone give a factor of 3.7
(5.7 dB), so 6 dB needs the mixer's IF noise under a factor of about 0.3, 19 dB
less than today; a larger IF load lowers the resistors' noise at 1 GHz roughly as
1/R where it is above the node's 1.1 kohm reactance, but lengthens the IF's
settling (5 kohm and 140 fF: 0.7 ns). No attempt at this row has been recorded
yet; it stays open under capacitive_mixer.

10.2 **The mixer's own intercept is +15.9 dBm, against the +24 dBm aim (U4).**
The varactor bench gives, for cap_mixer driven from a 100 ohm differential source,
an intercept of +15.9 dBm in the available power (upper product; +16.7 dBm lower;
+21.4 dBm when referred to the RF pair's own voltage in 100 ohm), slopes 3.05 and
3.37, a conversion of -11.3 dB, and a tap division of 0.456 at 30 GHz where 0.5 is
unloaded. The lv gate has no junction law (the fit's greatest error is 34 %): its
capacitance switches at the threshold. That this keeps the stack from cancelling
its third-order term is a likely cause, not tested: the two candidates that do
follow a junction law give only 1 to 3 dB more as single stacks. The bench's
single stacks give +16.2 dBm (lv gate, Q 32 to 102, tuning 3.2), +17.3 dBm
(svaricap, tap division 0.31, conversion 12 dB worse, Q 2.7 to 5.8) and +18.9 dBm
(base-collector junction, tuning 1.11, conversion 24 dB worse). Not fixed yet;
open under capacitive_mixer.

10.3 **The chain's two-tone run does not resolve its products.** cm_twotone at tt
(two copies, -44 and -41 dBm tones, 6 ns at 0.1 ps) took 1590 s and its post
stopped: the lower IM3 product at the IF stands 1.6 dB under the floor beside it,
and the slopes read 1.14 and 0.84, not 3. Its intercept reading (-19.6 dBm) is
therefore not a figure. The front end's own products in the same run were not
resolved on the lower side either (floor margin -2.1 dB), while mode 1's twotone
resolves them. A floor that comes from the mixer is the likely reading (the
varactors' switching through the window, the LO's residue at the IF), not
confirmed by a run. The run is also too long for CI at five corners. Not fixed yet.

10.4 **Measured and met at tt on this cut.** cm_function: conversion gain 9.21 dB
(drift 0.014 dB between windows), LO leakage at rfin -146 dBm, greatest npn13G2
Vce 1.17 V (Q2), greatest sg13_lv terminal voltage 0.96 V. cm_power: 24.20 mW,
sg13_lv 0.99 V (the varactors' source and drain reach 1.90 V against the substrate,
a junction and not a rated terminal pair), Vce 1.16 V. cm_twotone's run, whose
products were not resolved, read Vce 1.19 V (Q2) and sg13_lv 1.00 V; the varactor
bench reads 1.02 V on cap_mixer's varactors alone and 1.41 V Vce on its
base-collector probe. cm_noise prints no device voltages: it holds the LO static
at up to the running LO's peak, within what cm_function sees. Power was chosen by
splitting the one balun pair between the four stacks: a second pair at today's
tail would reach about 34.6 mW against 27 mW.
