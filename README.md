# Enakora

Enakora is the Ka-band receive front end of one element channel of a 5G
phased-array receiver in IHP SG13G2. A single-ended 50 ohm input feeds a cascode LNA
of npn13G2 devices with power-constrained simultaneous noise and input matching
(PSNIM, set by an extra cap_cmim from Q1's base to its emitter). An emitter-coupled
active balun follows it and drives a passive switching quad of sg13_lv NMOS, the
mixer, which is its load. The main figure is the noise figure over 27.5 to
32.5 GHz. The supply is 1.9 to 2.1 V, the temperature -40 to 85 C, and nothing is
trimmed.

## 1. Block diagram

```
                 vcc 1.9..2.1 V
      +-------------+---------------+-----------------+
      |           [Lc]||Rd        [LLp]             [LLn]       coils outside the core
      |             |               |                 |
      |             |             [RLp]             [RLn]       rppd loads in the core
      |             |               |                 |
rfin -[Cin]-[Lb]-+  Q2 (cascode)    Q3 --+       +--- Q4
      DC block   |  |  base vcas    |    |       |    | base: feed + cmim to gnd
                 +-Q1 (CE)-[Cc]-+---+  [Ldp]   [Ldn]  |
        [Cex] B-E   |         feed from vbb   +---+---+--[Co]x2-> outp, outn
                   [Le]                       Q5 tail (npn mirror,        |
                    |                          reference in the core)     v
                   gnd                                      mixer_quad: lv NMOS,
 iref -> bias_base: Qref 1:8 to Q1, rppd ballast 8 Rfeed   channel at 0 V,
         -> rppd Rfeed -> Q1 base; unit current iaux        gates 0 / vlo
 iaux -> bias_cascode: vcas, vbb, tail reference itail; cap_cmim decoupling
```

The cells are hand-written SPICE in cells/, one block a file.

| cell | holds |
|---|---|
| lna_core | Q1 and Q2 (Nx=8 each), Cex, Cin, rppd base feed Rfeed, cascode decoupling, load damping Rd |
| balun_core | Q3 and Q4 (Nx=4) with a cap_cmim phase trim from Q3's base to its collector, Q5 tail mirror and its reference, rppd loads and base feeds, Cc, Co |
| fe_core | the core to be drawn: lna_core and balun_core |
| bias_base | Qref at Q1's current density with its ballast, held by an NMOS error loop; unit current out |
| bias_cascode | vcas and vbb from one rppd chain, tail reference current from an NMOS loop |
| coil | lumped coil, Q of 15 at 30 GHz |
| enakora | the IP: fe_core, seven coils, both bias blocks, 15 pH from the core's ground to ground |
| mixer_quad | the load: four sg13_lv_nmos switches with rppd and cap_cmim IF loads |

## 2. Results

The table below gives each row of the specification at every corner. Every figure
is from the schematic (with estimated wire loads), from the CI run of 2026-12-21
(`.ci/run` on a clean clone, which calls `make test` and so `signoff run signoff/enakora.toml`). The
phase error with mismatch is the worst of 30 fixed-seed samples at tt. The core is
not drawn yet, so no figure is extracted, and the IIP3 and model rows wait for the
behavioural model. The two-tone Vce row is read with -25 dBm tones per tone.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| function, transient gain at 30 GHz (dB) | >= 15 | 23.23 | 23.93 | 21.74 | 24.53 | 23.16 |
| differential gain, band (dB) | >= 15 | 21.20 | 21.97 | 19.99 | 22.27 | 21.33 |
| noise figure, band (dB) | <= 5.0 | 2.09 | 1.86 | 3.12 | 1.29 | 2.18 |
| S11, band (dB) | <= -8 | -14.90 | -15.01 | -11.52 | -12.39 | -13.53 |
| phase error, band (deg) | <= 5 | 1.67 | 1.90 | 3.02 | 1.15 | 1.32 |
| phase error, mismatch (deg) | <= 5 | 4.43 | | | | |
| Rollett k, 1 to 60 GHz | > 1 | 377 | 275 | 287 | 517 | 483 |
| mu, 1 to 60 GHz | > 1 | 1.92 | 1.89 | 1.83 | 1.99 | 1.88 |
| supply power (mW) | <= 27 at tt | 23.12 | | | | |
| Vce at the operating point (V) | <= 1.5 | 1.12 | 1.15 | 1.10 | 1.21 | 1.18 |
| Vce in the two-tone run (V) | <= 1.5 | 1.31 | 1.33 | 1.24 | 1.41 | 1.28 |
| start-up (us) | <= 10 | 1.75 | 2.26 | 2.99 | 1.35 | 1.44 |
| IIP3 on the model (dBm) | >= -18 | open | open | open | open | open |
| model gain against extracted (dB) | <= 1.0 | open | open | open | open | open |
| noise figure, band, stretch (dB) | <= 3.5 at tt | 2.09 | | | | |
| amplitude imbalance, stretch (dB) | <= 0.5 at tt | 0.46 | | | | |

The project adds five rows of its own. The first four are from the same run. The
twotone_iip3 row came later, and its figures are from
`signoff sim signoff/enakora.toml twotone --corner CORNER`, one corner a run, on
2026-12-21, on the schematic.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| stability_kick, late ringing over first response | <= 0.1 | 0.0078 | 0.0107 | 0.0117 | 0.0108 | 0.0094 |
| q1_current (mA) | 4.25 to 5.75 | 4.94 | 4.79 | 4.72 | 5.01 | 5.23 |
| bias_loop_base_margin (deg) | >= 45 | 75.2 | 72.0 | 89.4 | 57.6 | 74.8 |
| bias_loop_cascode_margin (deg) | >= 45 | 95.6 | 95.1 | 98.1 | 94.6 | 97.4 |
| twotone_iip3, transistors' intercept from -38 dBm tones (dBm) | >= -15 | -5.47 | -7.91 | -1.17 | -7.34 | -7.46 |

The transistors' intercept is read from -41 and -38 dBm tones, where IM3 rises
with a slope within 0.2 of 3, and the bench fails otherwise. Its lowest value,
-7.9 dBm at slow_cold, lies about 10 dB over the -18 dBm that the IIP3 row asks
of the model. Tones of -25 dBm read 3 to 9 dB lower, because they lie past the
onset of IM3 near -28 dBm per tone, where the balun's pair runs out of tail current
(Enakora design failures, section 6).

The noise figure is an estimate from .noise with the quad held by a static LO,
because ngspice has no periodic noise analysis. The two bias-loop margins come from
the bias block bench, with stand-in loads in place of the LNA and balun.

## 3. Getting started

These two commands set up and run everything on a fresh machine, from a clone:

```
make function    # the main job: the whole circuit in transient at tt
make test        # the tests: pytest, then signoff run on every configuration in signoff/
```

`make crossings` runs, outside CI, each block's bench and the whole circuit's ac,
power, noise and twotone benches at the crossings of the ranges
(crossings/crossings.toml).

`.ci/run` installs what the tests use (make and patch from Debian, pytest from PyPI)
and then calls `make test`. It passes with an empty HOME.

The project needs these tools on the machine:

| tool | use |
|---|---|
| signoff | the project's sign-off: it runs the benches at every corner and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Python 3 with NumPy and pytest | the measurement code and its tests |

## 4. Repository

| folder | contents |
|---|---|
| cells/ | the circuit, one block a file |
| benches/ | ngspice decks (ac, noise, stability, power, twotone, function), their post scripts, and block benches in blocks/ |
| measure/ | noise figure, mixed-mode k and mu, tone phasors and intercepts, settling and kick ringing |
| tests/ | pytest cases with known answers; tests/cases/ holds their inputs, tests/faults/ the planted fault |
| signoff/ | the configuration, the locked rows and corners, and the pending list |
| crossings/ | the configuration of the crossings runs, with its own corners; CI does not run it |
| doc/, docs/ | the design review table, what its tests showed, and the design failures |

## 5. Open items

signoff/pending lists what is not met or not built yet, and CI prints it. The
drawn and extracted core, the behavioural model with the IIP3 and agreement rows,
the two-tone record, the layout fault, the model-moving circuit fault and the
datasheet come next.
