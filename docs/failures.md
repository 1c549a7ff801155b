# Enakora design failures

Each failure met while designing, with its cause and its fix. Figures come from
`signoff sim` runs of the named bench at the named corner, on the schematic,
on 2026-12-21.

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
1.5 V limit. The transistors' static-LO intercept there was -19.2 dBm. The rppd is
83 ohm (LNA 15.2 dB at tt, lna_block), which gives 1.406 V and -16.5 dBm at
fast_cold (twotone).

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
+5.1% of tt (bias_block, every corner, in the CI run of 2026-12-21), with the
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

## 5. Layout

5.1 **LVS refused the schematic's wire loads.** The cparasitic lines of lna_core
and balun_core are ideal elements, which no layout can match (signoff run
signoff/core.toml --only lvs, 2026-12-21). They are removed; the extraction's
wire capacitance replaces them.

5.2 **The feed resistors' via stacks missed their stubs.** Rb3's and Rb4's stacks
were placed at the stub height of the 9 um Rfeed, which left 0.133 um2 stubs and
0.005 um notches (M2.d, M2.b; signoff run signoff/core.toml --only drc,
2026-12-21). A stub sits l/2 + 0.055 um from the centre; the stacks moved onto it.

5.3 **Cop's plate beside Cc's coupled outp to b3.** With a 0.6 um gap between the
two bottom plates, outp to b3 was 1.58 fF against 0.06 fF for outn to b4
(signoff extract signoff/core.toml fe_core, extracted, 2026-12-21). Cop and Con
moved out by 3 um: 0.27 fF.
