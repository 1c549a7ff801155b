# Enakora design failures

Each failure met while designing, with its cause and its fix. Figures come from
`signoff sim` runs of the named bench at the named corner on 2026-12-21, on the
schematic unless a note says the core was extracted.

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

## 4. Join

4.1 **The Qref ballast did not match the LNA's base feed.** bias_base was sized for
a 4 um Rfeed while the LNA's is 9 um, so the Ib.R drops no longer tracked. The
ballast follows a 9 um Rfeed. The slip is kept as the planted fault
ballast_mismatch, which takes Ic(Q1) to 3.92 mA at tt (power, on a copy with the
fault's patch applied).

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

5.4 **Open: one bias draw in 300 stalls both loops at slow_hot.** Runs of the ac
deck over 300 seeds at slow_hot (schematic, before the core was drawn) held one
sample with Q1 at 9 mA, the tail at 0.32 mA, 11.1 dB of gain and 8.6 deg of
phase error. Its reference diode Qa drew about -3 sigma of area. The Nx=8 pair
showed the same sample (14.3 dB). The likely cause is that every unit copy then
carries more current, so the reference drop across rref takes the bias_base pair
out of headroom at 1.9 V, but that is not yet shown by a run. The mismatch rows bind
at tt, where none of the 30 samples is affected.

5.5 **Open: Q1's current spreads wide under mismatch.** Over the 30 samples at tt,
Ic(Q1) spans 3.35 to 6.50 mA (ac deck with a current probe, schematic, before the
core was drawn), because Q1 and Qref each draw their own area. The q1_current row
holds the nominal at every corner, and no row judges the samples. S11 follows
Q1's draw most. With one device or pair drawn at a time over the same 30 seeds, S11
at its worst over the band had a sigma of 1.27 dB for Q1 alone, 0.88 dB for the
reference pair Qa and Qb, 0.40 dB for Qref and 0.006 dB for Q3 and Q4 (ac, tt,
schematic). The -9.9 dB sample of the first cut had Q1 at 0.82 of its area and Qa
at 1.33, so Ic(Q1) fell to 2.99 mA and the input resonance moved up (36.7 - j13.8
ohm at 30 GHz against 40.3 - j2.7 ohm nominal).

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
