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
                 +-Q1 (CE)-[Cc]-+---+  [Ldp]   [Ldn]  |    [Cf] Q3 base to
        [Cex] B-E   |         feed from vbb   +---+---+--[Co]x2-> outp, outn   collector
                   [Le]                       Q5 tail (npn mirror,        |
                    |                          reference in the core)     v
                   gnd                                      mixer_quad: lv NMOS,
 iref -> bias_base: Qref 1:8 to Q1, rppd ballast 8 Rfeed   channel at 0 V,
         -> rppd Rfeed -> Q1 base; unit current iaux        gates 0 / vlo
 iaux -> bias_cascode: vcas, vbb, tail reference itail; cap_cmim decoupling
```

The cells are hand-written SPICE in cells/, one block a file. fe_core is drawn in
Magic by layout/fe_core.tcl from the kit's devices, and every bench simulates its
extraction.

| cell | holds |
|---|---|
| lna_core | Q1 and Q2 (Nx=8 each), Cex, Cin, rppd base feed Rfeed, cascode decoupling, load damping Rd |
| balun_core | Q3 and Q4 (Nx=4), a 1.15 um cap_cmim Cf from Q3's base to its collector that balances the phase, Q5 tail mirror and its reference, rppd loads and base feeds, Cc, Co |
| fe_core | the drawn core: lna_core and balun_core |
| bias_base | Qref at Q1's current density with its ballast, held by an NMOS error loop; unit current out |
| bias_cascode | vcas and vbb from one rppd chain, tail reference current from an NMOS loop |
| coil | lumped coil, Q of 15 at 30 GHz |
| enakora | the IP: enakora_body with both bias loops closed |
| enakora_body | fe_core, seven coils, both bias blocks, 15 pH from the core's ground to ground; each bias loop's break brought out as two ports |
| mixer_quad | the load: four sg13_lv_nmos switches with rppd and cap_cmim IF loads |

The drawn core measures 118.8 by 77.8 um (9243 um2). Its layout is shown below
(`make layout-png`).

![fe_core layout](doc/fe_core_layout.png)

## 2. Results

The tables below give each row of the specification at every corner, from the CI
run of 2026-12-21 (`.ci/run` on a clean clone with an empty HOME, which calls
`make test`, so `signoff run` on signoff/core.toml and signoff/enakora.toml). Every
figure is on the extracted core: fe_core is Magic's C-only extraction of the drawn
layout, while the bias blocks, coils and quad are schematics. signoff/core.toml
passes (DRC clean, LVS matched, the noise figure met at every corner, the layout
fault caught). The phase error with mismatch is the worst of 30 fixed-seed samples
at tt. The IIP3 row and the model's gain agreement are the behavioural model's,
fitted at each corner on the extracted circuit by the model bench; both planted
circuit faults are caught. The whole datasheet, with min, typ and max over the
corners, is doc/datasheet.rst (Enakora datasheet).

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| function, transient gain at 30 GHz (dB) | >= 15 | 23.30 | 24.12 | 21.93 | 24.56 | 23.15 |
| differential gain, band (dB) | >= 15 | 21.29 | 22.17 | 20.23 | 22.32 | 21.35 |
| noise figure, band (dB) | <= 5.0 | 2.22 | 1.99 | 3.31 | 1.36 | 2.32 |
| S11, band (dB) | <= -8 | -13.89 | -14.18 | -12.17 | -11.79 | -12.67 |
| phase error, band (deg) | <= 5 | 1.08 | 1.31 | 0.59 | 0.96 | 1.11 |
| phase error, mismatch (deg) | <= 5 | 3.18 | | | | |
| Rollett k, 1 to 60 GHz | > 1 | 448 | 317 | 330 | 604 | 561 |
| mu, 1 to 60 GHz | > 1 | 1.94 | 1.91 | 1.84 | 2.01 | 1.90 |
| supply power (mW) | <= 27 at tt | 23.10 | | | | |
| Vce at the operating point (V) | <= 1.5 | 1.12 | 1.15 | 1.10 | 1.21 | 1.18 |
| Vce in the two-tone run (V) | <= 1.5 | 1.33 | 1.36 | 1.26 | 1.43 | 1.30 |
| start-up (us) | <= 10 | 1.75 | 2.26 | 3.01 | 1.35 | 1.44 |
| IIP3 on the model (dBm) | >= -18 | -5.57 | -8.48 | 0.71 | -7.43 | -8.00 |
| model gain against extracted (dB) | <= 1.0 | 0.046 | 0.077 | 0.078 | 0.027 | 0.027 |
| noise figure, band, stretch (dB) | <= 3.5 at tt | 2.22 | | | | |
| amplitude imbalance, stretch (dB) | <= 0.5 at tt | 0.22 | | | | |

The project adds rows of its own, from the same run.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| phase_error_3sigma, mean + 3 sigma of 30 samples (deg) | <= 5 at tt | 3.63 | | | | |
| phase_error_3sigma_slow_hot, stretch (deg) | <= 5 | | | 3.42 | | |
| twotone_iip3, transistors' intercept from -38 dBm tones (dBm) | >= -15 | -5.82 | -8.18 | -1.59 | -7.72 | -7.94 |
| stability_kick, late ringing over first response | <= 0.1 | 0.0081 | 0.0109 | 0.0119 | 0.0095 | 0.0094 |
| q1_current (mA) | 4.25 to 5.75 | 4.94 | 4.79 | 4.72 | 5.01 | 5.23 |
| bias_loop_base_margin, inside the whole circuit (deg) | >= 45 | 72.9 | 69.8 | 89.1 | 53.2 | 71.7 |
| bias_loop_cascode_margin, inside the whole circuit (deg) | >= 45 | 101.3 | 107.9 | 108.2 | 97.9 | 103.3 |
| core_extracted, fe_core ran as Magic's extraction | = 1 | 1 | 1 | 1 | 1 | 1 |
| tail_wire, extracted wiring on the balun's tail (fF) | <= 6 | 1.66 | 1.66 | 1.66 | 1.66 | 1.66 |

The same 30 mismatch samples at tt spread as the next table gives (the ac bench's
samples in the same run; sigma is the sample standard deviation).

| figure | least | greatest | mean | sigma |
|---|---|---|---|---|
| phase error, band (deg) | 0.22 | 3.18 | 1.35 | 0.76 |
| differential gain, band (dB) | 20.51 | 22.19 | 21.27 | 0.39 |
| S11, band (dB) | -16.35 | -10.74 | -13.63 | 1.57 |
| amplitude imbalance, band (dB) | 0.02 | 0.40 | 0.20 | 0.10 |

The kit draws one area factor for each npn13G2, with a sigma of 10% whatever its
size. Q3's collector-base capacitance follows it and set the phase spread, so the
pair is Nx=4 (Enakora design failures, section 5). S11 moves with Q1's own draw
and with the draws of the bias_base mirror that set Q1's current: a small Q1 at a
low current moves the input resonance up and leaves the input capacitive (5.5).

The transistors' intercept is read from -41 and -38 dBm tones, where IM3 rises
with a slope within 0.2 of 3, and the bench fails otherwise. Its lowest value,
-8.2 dBm at slow_cold, lies about 10 dB over the -18 dBm that the IIP3 row asks of
the model. At slow_cold the checked slope is 2.83, near the edge of its window.
Tones of -25 dBm read 4 to 9 dB lower, because they lie past the onset of IM3 near
-28 dBm per tone, where the balun's pair runs out of tail current (Enakora design
failures, section 7). The -25 dBm run sets the two-tone Vce row.

The model's intercept is read on the model, into 100 ohm a side, from a complex
third-order term fitted on four levels of a 30 GHz compression run of the extracted
circuit, whose residual must stay within 0.1 dB and 1 deg. It lies within 0.31 dB of
the transistors' -38 dBm two-tone figure at every corner but slow_hot, where it
reads 0.71 against -1.59 dBm, the corner where the two-tone product sits in a
partial null (Enakora design failures, 7.4). The one-off two-tone record at tt, with
-41 and -35 dBm tones over four whole beats, gives the transistors -6.15 dBm against
the model's -5.57 dBm (records/twotone_record.md). The planted model fault draws the
tail's sense resistor at a quarter of its width; on a copy with its patch the model
bench read -23.7 dBm at tt, against the row's -18 dBm.

The noise figure is an estimate from .noise with the quad held by a static LO,
because ngspice has no periodic noise analysis. The two bias-loop margins are taken
with each loop opened inside the whole circuit (benches/loops.sp). The crossings of
the ranges are recorded in the review findings (Enakora review findings, section 3).

## 3. Getting started

These two commands set up and run everything on a fresh machine, from a clone:

```
make function    # the main job: the whole circuit in transient at tt
make test        # the tests: pytest, the core's layout, then signoff run on every configuration in signoff/
```

`make layout` draws fe_core into build/layout/fe_core.gds (the kit's npn13G2
PCells, Magic, then EXTBlock on the rppd cells), and `make test` runs it first,
since no GDS is committed. `make layout-png` redraws the picture above.
`make crossings` runs, outside CI, each block's bench and the whole circuit's ac,
power, noise, loops and twotone benches at the crossings of the ranges
(crossings/crossings.toml).
`make datasheet-plots` runs the ac, noise and stability benches at each corner and
draws the datasheet's curves into doc/plots/; `make psnim` compares the noise figure
and S11 at tt with and without Cex (doc/psnim.csv); `make datasheet-tables` runs
every bench of the whole circuit at the five corners and writes the datasheet's
tables (doc/characteristics.csv, doc/model_parameters.csv and the generated tables
of doc/datasheet.rst); `make twotone-record` runs one extracted two-tone transient
at tt against the model's IIP3 (records/twotone_record.md) and `make twotone-plot`
draws its spectra. The plots draw with matplotlib from a venv under build/ (`make
plot-env`), which CI does not use.

`.ci/run` installs what the tests use (make and patch from Debian, pytest from PyPI)
and then calls `make test`. It passes with an empty HOME: on a clean clone of
commit d100e18 on 2026-12-21 it took 4 min 33 s (86 pytest cases, SIGNOFF PASS core,
SIGNOFF PASS enakora), most of it the model bench and its planted fault at the five
corners.

The project needs these tools on the machine:

| tool | use |
|---|---|
| signoff | the project's sign-off: it runs the benches at every corner and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with the kit's OSDI models |
| OpenVAF | compiles the behavioural model, model/enakora.va, in the model bench and its tests |
| Magic 8.3 | draws fe_core from the kit's generators |
| KLayout's Python module ($PYTHON_EXE) | the kit's npn13G2 PCells, EXTBlock on the rppd cells, the layout picture |
| IHP SG13G2 kit under $PDK_ROOT | device models, generators and rule decks |
| Python 3 with NumPy and pytest | the measurement code and its tests |

## 4. Repository

| folder | contents |
|---|---|
| cells/ | the circuit, one block a file |
| layout/ | the Magic script that draws fe_core and its three helpers |
| benches/ | ngspice decks (ac, noise, stability, power, loops, twotone, function), their post scripts, block benches in blocks/, the model's command bench model.py with its decks in model/, and the two-tone record's decks |
| model/ | the behavioural model, enakora.va, which the model bench compiles with OpenVAF |
| records/ | the two-tone record, its generator, its configuration and its plot's generator |
| measure/ | noise figure, mixed-mode k and mu, tone phasors, intercepts and slopes, settling, kick ringing, the reader of the netlist that ran, and the model's fits |
| tests/ | pytest cases with known answers; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| signoff/ | the two configurations, the locked rows and corners, and the pending list |
| crossings/ | the configuration of the crossings runs, with its own corners; CI does not run it |
| doc/ | the datasheet, the design review table, what its tests showed, the design failures, the layout picture; the datasheet's plots in doc/plots/, its tables and the PSNIM table, with their generators |

## 5. Open items

signoff/pending is empty: every row, cell and fault of the specification is built,
and every row is met at every corner. Two mismatch findings stay open (Enakora
design failures, 5.4 and 5.5): one bias draw in 300 stalls both loops at slow_hot,
and Q1's current spreads wide over the samples, which no row judges.
