# Enakora review findings and their runs

The design review table (Enakora design review) holds each failing case and its
fix. This page gives, for each, the test or run that covers it and what that run
showed. Unless another run is named, every figure is from the CI run of 2026-12-21
(`.ci/run` on a clean clone, which runs `signoff run` on signoff/core.toml and
signoff/enakora.toml), on the extracted core with the bias blocks, coils and quad
as schematics. The corners are given in the order tt, slow_cold, slow_hot,
fast_cold, fast_hot.

## 1. Findings

Every finding below is covered by its run. The figures of S1, T1 and the model's
part of T5 come from `make datasheet-tables` of 2026-12-21 (every bench of the whole
circuit at the five corners, the same benches that CI runs).

| finding | test or run | what it showed |
|---|---|---|
| R1, quad switches at threshold | power: the on switch's Vgs and Ron; function and twotone with a switching 29 GHz LO | Vgs is vlo at every corner (1.20, 1.08, 1.08, 1.32, 1.32 V) and Ron is 107, 125, 149, 86 and 109 ohm. The function row is met at every corner with the switching LO (21.9 dB or more). |
| R2, Vce swing with the emitter counted | twotone, 2.5 ns at -25 dBm per tone, static and switching LO, each device's peak | The greatest peak is Q2's, 1.33, 1.36, 1.26, 1.43 and 1.30 V; Q3's is 1.21 V at fast_cold. The static and switching runs differ by under 7 mV. |
| R3, base feed and ballast tracking | power: Ic(Q1), the q1_current row; the planted fault ballast_mismatch | Ic(Q1) is 4.94, 4.79, 4.72, 5.01 and 5.23 mA, within -5.6% and +4.5% of 5.0 mA. The fault is caught; on a copy with its patch applied, Ic(Q1) is 3.92 mA at tt (`signoff sim signoff/enakora.toml power --corner tt`, 2026-12-21). |
| R4, Q3's own base feed | power: the Q3/Q4 split; ac: the imbalance | Without mismatch the split is under 1e-7 %. The imbalance is 0.22, 0.21, 0.21, 0.20 and 0.22 dB. |
| R5, delivered reference current | power: the delivered current | 92.7, 91.9, 93.3, 92.0 and 93.5 uA reach the pin; bias_base is sized for 92.7 uA. |
| R6, every npn13G2 under the Vce rule | power: vce_operating over every npn13G2 found in the netlist that ran; tests/test_devices.py | All 14 listed devices are found at every corner, which is the schematic's own count. The greatest operating Vce is 1.21 V (fast_cold). |
| R7, stability that AC alone can't see | stability: differential and common-mode k and mu, kicks at six nodes with the quad attached; loops: both bias loops opened inside the whole circuit | k is 317 or more and mu 1.84 or more; the common mode's mu is 1.86 or more. Ringing 1 to 2 ns after a kick is at most 0.012 of the first response. The bias loops keep 53.2 and 97.9 degrees of margin or more. |
| R8, noise share of the balun | noise: each block's share of the output noise at 30 GHz, blocks found by the nets each device touches | At tt the LNA gives 29.7%, the balun 7.2%, the quad 2.1% and the bias 0.003%; at slow_hot 37.9%, 11.4%, 2.4% and 0.004%. The balun's share rose from 4.8% and 7.8% with the Nx=4 pair. |
| R9, cascode base headroom | power: Q1's base-collector voltage and Q2's Vce | Q1's base-collector is at most 0.17 V forward (slow_cold). Q2's Vce is 1.12, 1.15, 1.10, 1.16 and 1.09 V. |
| S1, IIP3 from compression alone | tests/test_tones.py; tests/test_model_fit.py; the model bench's iip3 row | A third-order term turned 73 degrees reads 5.3 dB high from a magnitude-only fit; the complex fit finds it exactly, and a simulated model gives its k3 back within 0.1 % and 0.05 deg. On the extracted circuit the fitted term is turned 90 degrees from the linear one at tt, and from -17 to 117 degrees over the corners. The model's intercept is -5.57, -8.48, 0.71, -7.43 and -8.00 dBm; the cubic of the compression run alone gives -5.35, -8.48, 0.97, -7.42 and -7.96 dBm. |
| S2, extracted rows judged on schematics | signoff/core.toml (kind analog); fe_core's layout key in signoff/enakora.toml; the core_extracted row; the layout fault q4_emitter_strap | core passes: no DRC error, LVS matched, and the noise figure on the extraction is 2.22, 1.99, 3.31, 1.36 and 2.32 dB. core_extracted is 1 at every corner, and the fault is caught by LVS ("port degn lacks 1 npn13g2 emitter"). |
| T1, model agreement by construction | model_gain_agreement; the planted fault tail_sense_width | The model's switching-LO gain at 30 GHz, driving the real quad beside the extracted circuit in one transient at -40 dBm, differs from the circuit's by 0.046, 0.077, 0.078, 0.027 and 0.027 dB; the static-LO gains of the same corners differ from the switching ones by 0.8 to 1.5 dB. Without the cross admittances between the outputs the static-LO gain read 0.27 dB high at tt (Enakora design failures, 8.1). The fault takes the model's intercept to -23.7 dBm at tt (model bench on a copy with its patch, 2026-12-21). |
| T2, tail capacitance | tail_wire; phase_error_3sigma and its slow_hot twin | The tail carries 1.66 fF of extracted wiring against its 6 fF budget. Mean plus three sigma of the phase error is 3.63 deg at tt (worst sample 3.18 deg) and 3.42 deg at slow_hot. |
| T3, loop margins on real loads | loops (bias_loop_base_margin, bias_loop_cascode_margin) | 72.9, 69.8, 89.1, 53.2 and 71.7 deg for bias_base; 101.3, 107.9, 108.2, 97.9 and 103.3 deg for bias_cascode. |
| T4, probes and noise map on a flat extraction | tests/test_netlist.py, tests/test_devices.py; power, twotone and noise on the extraction | The tests fail a missing or unlisted npn13G2, a noise generator that touches no marked net and a block with no noise. On the extraction every device is found and each block's share is above zero at every corner. |
| T5, intercept past the IM3 onset | twotone_iip3 with its slope check; the model bench's cubic residual | See section 2. The model's third-order term is fitted on the four levels from -40 to -29 dBm, where its residual is at most 0.0019 dB and 0.0077 deg; the compression run goes on to the 1 dB point, -19.58, -19.06, -18.28, -20.32 and -19.83 dBm. |

## 2. Figures that bear on later work

The twotone bench reads the transistors' static-LO intercept from -41 and -38 dBm
tones, although the IIP3 row binds on the model. The row twotone_iip3 holds the
-38 dBm intercept, and the bench fails unless the IM3 slope of the product that
sets it lies within 3 +- 0.2. The -25 dBm figures come from the same bench's
stress run. The table below is from the CI run.

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| intercept from -41 dBm tones (dBm) | -5.72 | -8.44 | -1.65 | -7.59 | -7.85 |
| intercept from -38 dBm tones (dBm) | -5.82 | -8.18 | -1.59 | -7.72 | -7.94 |
| IM3 slope, lower product 28.5 GHz | 3.07 | 2.83 | 2.96 | 3.09 | 3.06 |
| IM3 slope, upper product 31.5 GHz | 3.11 | 2.81 | 2.57 | 3.13 | 3.09 |
| reading from -25 dBm tones (dBm) | -12.73 | -12.67 | -8.55 | -16.60 | -12.82 |
| peak Vce at -25 dBm (V) | 1.332 | 1.362 | 1.265 | 1.431 | 1.301 |

The lower product sets the intercept at every corner. At slow_hot the upper
product sits in a partial null between the LNA's and the balun's IM3 and is printed
only. The lowest intercept, -8.2 dBm at slow_cold, lies about 10 dB over the
-18 dBm limit of the model's row. At slow_cold the checked slope, 2.83, lies near
the edge of its window, and the intercept still rises with level: runs at -47 and
-44 dBm read -8.41 and -8.32 dBm (scratch copy of the twotone deck on the
schematic, 0.05 ps step, reltol 1e-7, before the core was drawn), so the -38 dBm
figure reads about 0.5 dB high there. The first cut quoted the -25 dBm reading,
-16.5 dBm at fast_cold, as a 1.5 dB margin. Those tones lie past the onset of IM3
near -28 dBm per tone, where the balun's pair runs out of tail current (Enakora
design failures, section 7).

Supply power is 26.0 mW at fast_cold and 25.5 mW at fast_hot, against 27 mW, which
binds at tt only.

## 3. Crossings

Each block's bench (lna_block, balun_block, bias_block) and the whole circuit's ac,
power, noise, loops and twotone benches were run at the crossings of the
specification's ranges by `make crossings`, which runs
`signoff sim -j 2 crossings/crossings.toml BENCHES --corner CORNER` one corner at a
time, on 2026-12-21, on the extracted core (the same design as the CI run). The
configuration is not in signoff/, so CI does not run it, and its rows repeat the
specification's limits and the project's own. Its corners are these.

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
| differential gain, band (dB) | >= 15 | 22.17 | 21.98 | 21.08 | 19.06 | 23.42 | 22.44 |
| noise figure, band (dB) | <= 5.0 | 1.99 | 2.34 | 2.15 | 3.59 | 1.25 | 2.14 |
| S11, band (dB) | <= -8 | -14.18 | -12.56 | -13.41 | -13.25 | -12.92 | -13.63 |
| phase error, band (deg) | <= 5 | 1.31 | 1.15 | 0.82 | 0.47 | 1.44 | 1.60 |
| amplitude imbalance, band (dB) | | 0.21 | 0.18 | 0.23 | 0.28 | 0.22 | 0.22 |
| Vce at the operating point (V) | <= 1.5 | 1.15 | 1.05 | 1.14 | 1.09 | 1.16 | 1.09 |
| Vce in the two-tone run (V) | <= 1.5 | 1.36 | 1.25 | 1.33 | 1.23 | 1.48 | 1.34 |
| start-up (us) | <= 10 | 2.26 | 1.72 | 1.72 | 2.30 | 1.66 | 1.77 |
| q1_current (mA) | 4.25 to 5.75 | 4.79 | 4.98 | 4.70 | 4.65 | 5.08 | 5.21 |
| bias_loop_base_margin, inside the whole circuit (deg) | >= 45 | 69.8 | 72.6 | 70.8 | 89.7 | 47.5 | 69.1 |
| bias_loop_cascode_margin, inside the whole circuit (deg) | >= 45 | 107.9 | 111.0 | 104.1 | 110.5 | 97.3 | 101.8 |
| twotone_iip3, from -38 dBm tones (dBm) | >= -15 | -8.18 | -8.16 | -6.40 | -4.10 | -7.50 | -7.57 |
| IM3 slope, checked product | 3 +- 0.2 | 2.83 | 3.09 | 2.84 | 3.10 | 3.10 | 3.09 |
| supply power (mW) | | 21.1 | 21.4 | 20.4 | 19.2 | 26.6 | 26.0 |
| tail current Ic(Q5) (mA) | | 4.96 | 4.86 | 4.65 | 4.12 | 6.13 | 5.71 |
| lna_block gain to Q3's base (dB) | | 15.8 | 14.2 | 14.7 | 12.3 | 18.0 | 15.7 |
| lna_block noise figure (dB) | | 1.66 | 1.90 | 1.72 | 2.81 | 1.07 | 1.81 |
| balun_block gain, static LO (dB) | | 6.2 | 6.5 | 5.9 | 6.1 | 4.8 | 5.7 |
| balun_block phase error (deg) | | 1.48 | 0.87 | 0.89 | 0.51 | 1.32 | 1.15 |

The narrowest margins are the bias_base loop's 47.5 degrees and the two-tone Vce of
1.48 V, both at fast_cold_passives_worst, where the LNA block gives 18.0 dB and the
tail runs at 6.13 mA. With low-resistance passives at slow_hot the tail runs at
4.12 mA, 21% under the 5.19 mA of tt, the LNA block gives 12.3 dB, and the noise
figure is 3.59 dB, the highest of the crossings. At fast_hot_low_supply both
supplies are low, and the quad's Ron is 135 ohm against 109 ohm at the locked
fast_hot. The block benches carry their own stand-in loads and are schematics.
