# Enakora review findings and their runs

The design review table (doc/design_review.rst) holds each failing case and its
fix. This page gives, for each, the test or run that covers it and what that run
showed. Every figure is from the schematic, from the CI run of 2026-12-21
(`.ci/run` on a clean clone, which runs `signoff run signoff/enakora.toml`), unless another run is named.
The corners are given in the order tt, slow_cold, slow_hot, fast_cold, fast_hot.

## 1. Findings

The first eleven rows below are covered now; S2 waits for the drawn core.

| finding | test or run | what it showed |
|---|---|---|
| R1, quad switches at threshold | power: the on switch's Vgs and Ron; function and twotone with a switching 29 GHz LO | Vgs is vlo at every corner (1.20, 1.08, 1.08, 1.32, 1.32 V) and Ron is 107, 125, 149, 86 and 109 ohm. The function row is met at every corner with the switching LO (21.7 dB or more). |
| R2, Vce swing with the emitter counted | twotone, 2.5 ns, static and switching LO, each device's peak | The greatest peak is Q2's, 1.31, 1.33, 1.24, 1.41 and 1.28 V; Q3's is 1.20 V at fast_cold. The static and switching runs differ by under 10 mV. |
| R3, base feed and ballast tracking | power: Ic(Q1), the q1_current row; the planted fault ballast_mismatch | Ic(Q1) is 4.94, 4.79, 4.72, 5.01 and 5.23 mA, within -5.6% and +4.5% of 5.0 mA. The fault takes it to 3.92 mA at tt and is caught. |
| R4, Q3's own base feed | power: the Q3/Q4 split; ac: the imbalance | Without mismatch the split is under 1e-6 %. The imbalance is 0.46, 0.45, 0.55, 0.38 and 0.46 dB. |
| R5, delivered reference current | power: the delivered current | 92.7, 91.9, 93.3, 92.0 and 93.5 uA reach the pin; bias_base is sized for 92.7 uA. |
| R6, every npn13G2 under the Vce rule | power: vce_operating over every npn13G2 and their count; tests/test_devices.py | 14 devices are measured at every corner, the netlist's own count. The greatest operating Vce is 1.21 V (fast_cold). |
| R7, stability that AC alone can't see | stability: differential and common-mode k and mu, kicks at six nodes with the quad attached; bias_block: loop margins | k is 275 or more and mu 1.83 or more; the common mode's mu is 1.85 or more. Ringing 1 to 2 ns after a kick is at most 0.012 of the first response. The bias loops keep 57.6 and 94.6 degrees of margin or more. |
| R8, noise share of the balun | noise: each block's share of the output noise at 30 GHz | At tt the LNA gives 30.2%, the balun 4.8%, the quad 2.0% and the bias 0.004%; at slow_hot 39.2%, 7.8%, 2.2% and 0.006%. |
| R9, cascode base headroom | power: Q1's base-collector voltage and Q2's Vce | Q1's base-collector is at most 0.17 V forward (slow_cold). Q2's Vce is 1.12, 1.15, 1.10, 1.16 and 1.09 V. |
| S1, IIP3 from compression alone | tests/test_tones.py | A third-order term turned 73 degrees reads 5.3 dB high from a magnitude-only fit; the complex fit finds it exactly. The model that will use it is not built yet. |
| S2, extracted rows judged on schematics | a configuration of kind analog with fe_core drawn | Not built yet; it is on the pending list. |

## 2. Figures that bear on later work

The twotone bench reads the transistors' static-LO intercept from -41 and -38 dBm
tones, although the IIP3 row binds on the model. The table below is from
`signoff sim signoff/enakora.toml twotone --corner CORNER`, one corner a run, on
2026-12-21, on the schematic. The row twotone_iip3 holds the -38 dBm intercept, and
the bench fails unless the slope of the product that sets it lies within 3 +- 0.2.
The -25 dBm figures come from the same bench's stress run.

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| intercept from -41 dBm tones (dBm) | -5.42 | -8.16 | -1.32 | -7.23 | -7.37 |
| intercept from -38 dBm tones (dBm) | -5.47 | -7.91 | -1.17 | -7.34 | -7.46 |
| IM3 slope, lower product 28.5 GHz | 3.04 | 2.84 | 2.90 | 3.07 | 3.06 |
| IM3 slope, upper product 31.5 GHz | 3.06 | 2.81 | 2.29 | 3.12 | 3.10 |
| reading from -25 dBm tones (dBm) | -11.86 | -11.29 | -7.37 | -16.43 | -12.24 |
| peak Vce at -25 dBm (V) | 1.307 | 1.334 | 1.243 | 1.405 | 1.279 |

The lower product sets the intercept at every corner. At slow_hot the upper
product sits in a partial null between the LNA's and the balun's IM3, 3.9 dB
above, and is printed only. The lowest intercept, -7.9 dBm at slow_cold, lies about
10 dB over the -18 dBm limit of the model's row. At slow_cold the intercept still
rises with level, and runs at -47 and -44 dBm read -8.41 and -8.32 dBm (scratch
copy of the twotone deck, 0.05 ps step, reltol 1e-7), so the -38 dBm figure reads
about 0.5 dB high there. The first cut quoted the -25 dBm reading, -16.5 dBm at
fast_cold, as a 1.5 dB margin. Those tones lie past the onset of IM3 near -28 dBm
per tone, where the balun's pair runs out of tail current (Enakora design failures,
section 6).

Supply power is 26.1 mW at fast_cold and 25.5 mW at fast_hot, against 27 mW, which
binds at tt only.

## 3. Crossings

Each block's bench (lna_block, balun_block, bias_block) and the whole circuit's ac,
power, noise and twotone benches were run at the crossings of the specification's
ranges by `make crossings`, which runs
`signoff sim -j 2 crossings/crossings.toml BENCHES --corner CORNER` one corner at a
time, on 2026-12-21, on the schematic. The configuration is not in signoff/, so CI
does not run it, and its rows repeat the specification's limits and the project's
own. Its corners are these.

| corner | MOS | res, cap | hbt | vdd (V) | vlo (V) | temp (C) |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.9 | 1.08 | -40 |
| fast_hot_low_supply | ff | bcs | bcs | 1.9 | 1.08 | 85 |
| slow_cold_passives_best | ss | bcs | wcs | 1.9 | 1.08 | -40 |
| slow_hot_passives_best | ss | bcs | wcs | 1.9 | 1.08 | 85 |
| fast_cold_passives_worst | ff | wcs | bcs | 2.1 | 1.32 | -40 |
| fast_hot_passives_worst | ff | wcs | bcs | 2.1 | 1.32 | 85 |

slow_cold is the locked corner of that name, run again with the blocks. Every row
held at every crossing, and no block needed a change. The table below gives the
figures in the corners' order above.

| figure | limit | slow_cold | fast_hot_low_supply | slow_cold_passives_best | slow_hot_passives_best | fast_cold_passives_worst | fast_hot_passives_worst |
|---|---|---|---|---|---|---|---|
| differential gain, band (dB) | >= 15 | 21.98 | 21.93 | 21.09 | 19.06 | 23.25 | 22.25 |
| noise figure, band (dB) | <= 5.0 | 1.86 | 2.19 | 1.99 | 3.33 | 1.19 | 2.03 |
| S11, band (dB) | <= -8 | -15.00 | -13.41 | -14.41 | -12.88 | -13.77 | -14.57 |
| phase error, band (deg) | <= 5 | 2.15 | 1.68 | 1.81 | 2.62 | 1.45 | 1.83 |
| amplitude imbalance, band (dB) | | 0.38 | 0.41 | 0.53 | 0.68 | 0.20 | 0.28 |
| Vce at the operating point (V) | <= 1.5 | 1.15 | 1.04 | 1.14 | 1.09 | 1.16 | 1.09 |
| Vce in the two-tone run (V) | <= 1.5 | 1.33 | 1.23 | 1.31 | 1.22 | 1.44 | 1.31 |
| start-up (us) | <= 10 | 2.26 | 1.72 | 1.72 | 2.30 | 1.66 | 1.78 |
| q1_current (mA) | 4.25 to 5.75 | 4.79 | 4.98 | 4.70 | 4.65 | 5.08 | 5.21 |
| bias_loop_base_margin (deg) | >= 45 | 72.0 | 75.7 | 73.4 | 90.1 | 50.6 | 72.0 |
| bias_loop_cascode_margin (deg) | >= 45 | 95.1 | 98.9 | 95.8 | 99.6 | 94.0 | 96.0 |
| twotone_iip3, from -38 dBm tones (dBm) | >= -15 | -7.91 | -7.66 | -6.69 | -3.60 | -7.01 | -6.92 |
| IM3 slope, checked product | 3 +- 0.2 | 2.84 | 3.08 | 2.86 | 3.07 | 3.07 | 3.07 |
| supply power (mW) | | 21.1 | 21.4 | 20.4 | 19.2 | 26.7 | 26.0 |
| tail current Ic(Q5) (mA) | | 4.97 | 4.87 | 4.66 | 4.12 | 6.14 | 5.72 |
| lna_block gain to Q3's base (dB) | | 15.8 | 14.2 | 14.8 | 12.2 | 18.1 | 15.7 |
| lna_block noise figure (dB) | | 1.65 | 1.90 | 1.71 | 2.81 | 1.06 | 1.81 |
| balun_block gain, static LO (dB) | | 6.0 | 6.4 | 6.0 | 6.2 | 4.6 | 5.4 |
| balun_block phase error (deg) | | 2.12 | 2.06 | 1.85 | 3.10 | 1.65 | 2.52 |
| balun_block late ringing ratio | | 0.0075 | 0.0072 | 0.0081 | 0.0104 | 0.0070 | 0.0080 |

The narrowest margins are the bias_base loop's 50.6 degrees and the two-tone Vce of
1.44 V, both at fast_cold_passives_worst, where the LNA block gives 18.1 dB. With
low-resistance passives at slow_hot the tail runs at 4.12 mA, 21% under the
5.19 mA of tt (`signoff sim signoff/enakora.toml power --corner tt`, the same day),
the LNA block gives 12.2 dB, and the noise figure is 3.33 dB, the highest of the
crossings. The amplitude imbalance, a stretch row at tt only, is 0.68 dB there. At
fast_hot_low_supply both supplies are low, and the quad's Ron is 135 ohm against
109 ohm at the locked fast_hot.
