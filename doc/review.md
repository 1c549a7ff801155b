# Enakora review findings and their runs

The design review table (Enakora design review) holds each failing case and its
fix. This page gives, for each, the test or run that covers it and what that run
showed. Unless another run is named, every figure is from the CI run of a3820d1 on
2026-12-22 (`.ci/run` on a clean clone, which runs `signoff run` on signoff/core.toml,
signoff/bias_base.toml, signoff/bias_cascode.toml and signoff/enakora.toml), with
fe_core, bias_base_loop and bias_cascode_loop extracted and the coils and quad as
schematics. The corners are given in the order tt, slow_cold, slow_hot, fast_cold,
fast_hot.

## 1. Findings

Every finding below but U4 is covered by its run. The figures of S1, T1 and the
model's part of T5 come from `make datasheet-tables` of 2026-12-22 05:30 UTC (every
bench of the whole circuit at the five corners, the same benches and design that
CI runs).

| finding | test or run | what it showed |
|---|---|---|
| R1, quad switches at threshold | power: the on switch's Vgs and Ron; function and twotone with a switching 29 GHz LO | Vgs is vlo at every corner (1.20, 1.08, 1.08, 1.32, 1.32 V) and Ron is 107, 125, 149, 86 and 109 ohm. The function row is met at every corner with the switching LO (22.0 dB or more). |
| R2, Vce swing with the emitter counted | twotone, 2.5 ns at -25 dBm per tone, static and switching LO, each device's peak | The greatest peak is Q2's, 1.36, 1.31, 1.29, 1.46 and 1.33 V; Q3's is 1.21 V at fast_cold. The static and switching runs differ by under 7 mV. |
| R3, base feed and its tracking | power: Ic(Q1), the q1_current row; the planted fault sense_sheet | Ic(Q1) is 4.95, 4.80, 4.76, 5.14 and 5.05 mA, within -4.9% and +2.9% of 5.0 mA. Since U3 a base-current mirror feeds Q1's base and the rppd ballast is gone, and with it the fault ballast_mismatch; sense_sheet gives bias_base's 2 um sense resistor the length of a 1 um bar's formula, in the schematic and the layout alike, so Q1 runs near twice its current, and the q1_current row must fail on a copy with its patch. |
| R4, Q3's own base feed | power: the Q3/Q4 split; ac: the imbalance | Without mismatch the split is under 1e-7 %. The imbalance is 0.19, 0.24, 0.17, 0.18 and 0.18 dB. |
| R5, delivered reference current | power: the delivered current | 94.7, 94.5, 94.1, 95.2 and 94.9 uA reach the pin; bias_base is sized for 92.7 uA. |
| R6, every npn13G2 under the Vce rule | power and standby: Vce over every npn13G2 found in the netlist that ran; tests/test_devices.py | All 9 listed devices (Q1 to Q5, Q5's reference, Qref, the chain's foot and the tail loop's Widlar copy) are found at every corner. The greatest operating Vce is 1.19 V (fast_cold); in mode 2 and through its edges 1.41 V (fast_hot). |
| R7, stability that AC alone can't see | stability: differential and common-mode k and mu, kicks at six nodes with the quad attached; loops: both bias loops opened inside the whole circuit | k is 314 or more and mu 1.84 or more; the common mode's mu is 1.86 or more. Ringing 1 to 2 ns after a kick is at most 0.017 of the first response. The bias loops keep 54.6 and 100.9 degrees of margin or more. |
| R8, noise share of the balun | noise: each block's share of the output noise at 30 GHz, blocks found by the nets each device touches | At tt the LNA gives 29.8%, the balun 7.1%, the quad 2.1% and the bias 0.004%; at slow_hot 38.0%, 11.3%, 2.3% and 0.005%. |
| R9, cascode base headroom | power: Q1's base-collector voltage and Q2's Vce | Q1's base-collector is at most 0.12 V forward (slow_cold). Q2's Vce is 1.15, 1.10, 1.13, 1.19 and 1.12 V. |
| S1, IIP3 from compression alone | tests/test_tones.py; tests/test_model_fit.py; the model bench's iip3 row | A third-order term turned 73 degrees reads 5.3 dB high from a magnitude-only fit; the complex fit finds it exactly, and a simulated model gives its k3 back within 0.1 % and 0.05 deg. The model's intercept is -4.51, -8.94, 1.14, -6.12 and -6.46 dBm; the cubic of the compression run alone gives -4.12, -8.97, 1.39, -6.06 and -6.37 dBm. |
| S2, extracted rows judged on schematics | signoff/core.toml, signoff/bias_base.toml and signoff/bias_cascode.toml (kind analog); the layout keys in signoff/enakora.toml; the rows core_extracted and bias_extracted; the layout fault q4_emitter_strap | Each block passes alone: no DRC error and LVS matched. core_extracted and bias_extracted are 1 at every corner, and the fault is caught by LVS. signoff still labels every enakora row "met on the schematic" (signoff/pending, a 'tool:' row). |
| T1, model agreement by construction | model_gain_agreement; the planted fault tail_sense_width | The model's switching-LO gain at 30 GHz, driving the real quad beside the extracted circuit in one transient at -40 dBm, differs from the circuit's by 0.047, 0.079, 0.079, 0.027 and 0.027 dB. The fault draws the tail's sense resistor at a quarter of its width; on a copy with its patch the model's intercept fell to -23.3 dBm at tt (CI run of 001c2e7, the fault's own run), and the fault must fail iip3_typical, the intercept row at tt (Enakora design failures, 9.9). |
| T2, tail capacitance | tail_wire; phase_error_3sigma and its slow_hot twin | The tail carries 1.66 fF of extracted wiring against its 6 fF budget. Mean plus three sigma of the phase error is 3.45 deg at tt (worst sample 2.97 deg) and 3.25 deg at slow_hot. |
| T3, loop margins on real loads | loops (bias_loop_base_margin, bias_loop_cascode_margin), with both bias blocks extracted | 76.9, 74.2, 84.4, 54.6 and 75.8 deg for bias_base; 103.6, 104.9, 107.8, 100.9 and 106.1 deg for bias_cascode. |
| T4, probes and noise map on a flat extraction | tests/test_netlist.py, tests/test_devices.py; power, twotone, standby and noise on the extraction | The tests fail a missing or unlisted npn13G2, a noise generator that touches no marked net and a block with no noise. On the extraction every device is found and each block's share is above zero at every corner. |
| T5, intercept past the IM3 onset | twotone_iip3 with its slope check; the model bench's cubic residual | See section 2. The model's third-order term is fitted on the four levels from -40 to -29 dBm, where its residual is at most 0.0017 dB and 0.0052 deg; the compression run goes on to the 1 dB point, -19.10, -18.64, -17.58, -19.84 and -19.11 dBm. |
| U1, vcas and vbb floating when off | standby: standby_vce, the greatest Vce of every npn13G2 with en low and through both edges; the planted fault chain_switch_early | 1.31, 1.32, 1.30, 1.39 and 1.41 V against 1.5 V. chain_switch_early takes the chain switch's gate from on_h, which rises at once with en, in place of the headers' gate, and the standby_vce row must fail on a copy with its patch. |
| U2, turn-on slowed by the compensation nodes | standby: on_time, on_peak_q1_current, off_time; loops: both margins | On time 0.60, 0.82, 0.79, 0.49 and 0.49 us against 2 us; peak Ic(Q1) through turn-on 5.42, 5.17, 4.76, 6.48 and 6.09 mA against 7.5 mA; off time 0.023 to 0.032 us against 0.5 us. Supply current with en low 1.08 to 2.78 uA against 5 uA, the iref pin at 0.16 V or less against 0.9 V. |
| U3, Ic(Q1) over mismatch | q1_current_spread (30 samples at tt); bias_stall; `make q1-spread`; `make yield` | sigma over mean is 2.35% against 5%, and no tt sample stalls. `make q1-spread` of 2026-12-22: Q1 1.68%, Qref 1.46%, the base-current mirror 0.68%, bias_base's resistors 0.43%, the NMOS reference diodes and copies 0.21% and 0.22%. `make yield` of 2026-12-22: no stall and no sample outside 4.25 to 5.75 mA in 300 at slow_cold and 300 at slow_hot (records/yield.md). |
| U4, the capacitive mixer's intercept | none yet | Open: the capacitive mixer is not built (signoff/pending, capacitive_mixer). |
| U5, sg13_lv ratings | lv_rating_on (power bench, mode 1) and lv_rating_standby (standby bench, mode 2 and both edges) | Mode 1: 0.90, 1.11, 0.91, 0.89 and 0.83 V; mode 2: 1.14, 1.22, 1.08, 1.20 and 1.12 V, against 1.32 V. The quad's switches see vlo, at most 1.32 V at the fast corners, and are printed apart (lv_quad_max_v). |

## 2. Figures that bear on later work

The twotone bench reads the transistors' static-LO intercept from -44 and -41 dBm
tones, although the IIP3 row binds on the model. The row twotone_iip3 holds the
-41 dBm intercept, and the bench fails unless the IM3 slope of the product that
sets it lies within 3 +- 0.2. The -25 dBm figures come from the same bench's
stress run. The table below is from the CI run.

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| intercept from -44 dBm tones (dBm) | -4.88 | -9.01 | -2.03 | -6.43 | -6.24 |
| intercept from -41 dBm tones (dBm) | -4.84 | -8.86 | -1.85 | -6.44 | -6.26 |
| IM3 slope, lower product 28.5 GHz | 2.97 | 2.91 | 2.88 | 3.01 | 3.01 |
| IM3 slope, upper product 31.5 GHz | 2.98 | 2.90 | 2.78 | 3.05 | 3.06 |
| reading from -25 dBm tones (dBm) | -11.09 | -11.14 | -7.18 | -15.15 | -10.54 |
| peak Vce at -25 dBm (V) | 1.358 | 1.311 | 1.293 | 1.456 | 1.329 |

The lower product sets the intercept at every corner. At slow_hot the upper
product sits in a partial null between the LNA's and the balun's IM3 and is printed
only, and the checked slope from -41 to -38 dBm was 2.80, outside its window, so
the pair moved 3 dB down (Enakora design failures, 7.5). The lowest intercept,
-8.86 dBm at slow_cold, lies about 9 dB over the -18 dBm limit of the model's row.
Tones of -25 dBm lie past the onset of IM3 near -28 dBm per tone, where the balun's
pair runs out of tail current (Enakora design failures, section 7); their Vce of
1.456 V at fast_cold is 44 mV under the rating.

Supply power is 27.84 mW at fast_cold and 26.66 mW at fast_hot, against 27 mW,
which binds at tt only: the rebuilt bias blocks add 0.7 to 1.8 mW over the
corners (24.10 mW at tt, 23.10 mW before).

## 3. Crossings

Each block's bench (lna_block, balun_block, bias_block) and the whole circuit's ac,
power, noise, loops, twotone and standby benches were run at the crossings of the
specification's ranges by `make crossings`, which runs
`signoff sim -j 2 crossings/crossings.toml BENCHES --corner CORNER` one corner at a
time, on 2026-12-22 from 05:34 to 06:10 UTC, on this release's design with all three
drawn blocks extracted (the working tree that became commit 7819e55). The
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
held at every crossing. One bench failed to start: bias_block, the design-time
block bench of both bias generators, could not find its operating point at
fast_cold_passives_worst with the supply at 0 V; it now takes the 1 Tohm shunt and
trtol of the power bench, and its rerun there (`signoff sim crossings/crossings.toml
bias_block --corner fast_cold_passives_worst`, 2026-12-22) runs, with Ic(Q1) at
5.15 mA. No row reads that bench. The table below gives the figures in the
corners' order above.

| figure | limit | slow_cold | fast_hot_low_supply | slow_cold_passives_best | slow_hot_passives_best | fast_cold_passives_worst | fast_hot_passives_worst |
|---|---|---|---|---|---|---|---|
| differential gain, band (dB) | >= 15 | 22.21 | 22.08 | 21.16 | 19.14 | 23.49 | 22.47 |
| noise figure, band (dB) | <= 5.0 | 1.98 | 2.33 | 2.14 | 3.58 | 1.25 | 2.14 |
| S11, band (dB) | <= -8 | -14.15 | -12.59 | -13.37 | -13.19 | -12.98 | -13.50 |
| phase error, band (deg) | <= 5 | 1.53 | 0.98 | 1.09 | 0.68 | 1.39 | 1.43 |
| amplitude imbalance, band (dB) | | 0.24 | 0.13 | 0.27 | 0.23 | 0.20 | 0.18 |
| Vce at the operating point (V) | <= 1.5 | 1.10 | 1.07 | 1.07 | 1.12 | 1.19 | 1.13 |
| Vce in the two-tone run (V) | <= 1.5 | 1.31 | 1.28 | 1.26 | 1.26 | 1.497 | 1.36 |
| start-up (us) | <= 10 | 1.22 | 1.17 | 1.14 | 1.36 | 1.22 | 1.23 |
| q1_current (mA) | 4.25 to 5.75 | 4.80 | 4.97 | 4.74 | 4.67 | 5.18 | 5.09 |
| bias_loop_base_margin, inside the whole circuit (deg) | >= 45 | 74.2 | 75.6 | 73.7 | 86.4 | 56.7 | 76.1 |
| bias_loop_cascode_margin, inside the whole circuit (deg) | >= 45 | 104.9 | 113.1 | 104.0 | 110.1 | 99.8 | 104.2 |
| twotone_iip3, from -41 dBm tones (dBm) | >= -15 | -8.86 | -6.43 | -7.20 | -2.37 | -6.34 | -5.75 |
| IM3 slope, checked product | 3 +- 0.2 | 2.91 | 3.03 | 2.91 | 3.06 | 2.99 | 3.02 |
| lv_rating_on (V) | <= 1.32 | 1.11 | 0.78 | 0.98 | 0.80 | 1.01 | 0.92 |
| standby_current (uA) | <= 5 | 1.08 | 2.51 | 1.88 | 2.51 | 1.22 | 1.66 |
| on_time (us) | <= 2 | 0.82 | 0.48 | 0.55 | 0.69 | 0.83 | 0.77 |
| on_peak_q1_current (mA) | <= 7.5 | 5.17 | 5.61 | 5.08 | 4.67 | 5.28 | 5.85 |
| off_time (us) | <= 0.5 | 0.029 | 0.021 | 0.024 | 0.026 | 0.021 | 0.023 |
| standby_vce (V) | <= 1.5 | 1.32 | 1.27 | 1.34 | 1.35 | 1.44 | 1.42 |
| lv_rating_standby (V) | <= 1.32 | 1.22 | 1.03 | 1.16 | 1.04 | 1.24 | 1.12 |
| supply power (mW) | | 21.7 | 22.6 | 21.1 | 19.9 | 28.4 | 27.3 |
| tail current Ic(Q5) (mA) | | 5.22 | 5.37 | 4.95 | 4.37 | 6.71 | 6.28 |
| lna_block gain to Q3's base (dB) | | 15.8 | 14.2 | 14.7 | 12.3 | 18.0 | 15.7 |
| lna_block noise figure (dB) | | 1.66 | 1.90 | 1.72 | 2.81 | 1.07 | 1.81 |
| balun_block gain, static LO (dB) | | 6.2 | 6.5 | 5.9 | 6.1 | 4.8 | 5.7 |
| balun_block phase error (deg) | | 1.48 | 0.87 | 0.89 | 0.51 | 1.32 | 1.15 |

The narrowest margin is the two-tone Vce at fast_cold_passives_worst: Q2 peaks at
1.497 V under -25 dBm tones, 3 mV under the rating, where the tail runs at 6.71 mA
and the LNA block gives 18.0 dB. It was 1.48 V before the bias was rebuilt; at the
locked fast_cold it is 1.456 V. Those tones lie 3 dB past the onset of IM3, where
the LNA output already swings hardest; at the specification's own corners the
margin is 44 mV or more. The bias_base loop keeps 56.7 degrees there. With
low-resistance passives at slow_hot the tail runs at 4.37 mA, the LNA block gives
12.3 dB, and the noise figure is 3.58 dB, the highest of the crossings. The block
benches carry their own stand-in loads and are schematics.
