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

The twotone bench prints the transistors' static-LO intercept from the same run,
although the IIP3 row binds on the model. It is -11.9, -11.3, -7.4, -16.5 and
-12.3 dBm, so fast_cold holds 1.5 dB over the -18 dBm limit. Supply power is
26.1 mW at fast_cold and 25.5 mW at fast_hot, against 27 mW, which binds at tt only.
