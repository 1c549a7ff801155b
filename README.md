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
 iref, en -> bias_base: NMOS reference mirror, a loop on    channel at 0 V,
         Qref (Q1's density), base-current mirror 8:1       gates 0 / vlo
         -> rppd Rfeed -> Q1 base; unit current iaux
 iaux, en -> bias_cascode: vcas, vbb from an rppd chain, tail reference itail
         from an NMOS loop; cap_cmim decoupling
```

en is a 1.2 V CMOS input, high = on, driven with logic edges (datasheet, section
11.3). With en low (mode 2) both bias generators switch off behind their headers,
draw under 3 uA, hold vcas and vbb at 0.72 vcc from 2 uA and every other bias node
at ground, and keep every device within its rating; the RF path has nothing added.

The cells are hand-written SPICE in cells/, one block a file. fe_core and the two
bias generators are drawn in Magic, each by one script in layout/ from the kit's
devices, and every bench simulates their extractions.

| cell | holds |
|---|---|
| lna_core | Q1 and Q2 (Nx=8 each), Cex, Cin, rppd base feed Rfeed, cascode decoupling, load damping Rd |
| balun_core | Q3 and Q4 (Nx=4), a 1.15 um cap_cmim Cf from Q3's base to its collector that balances the phase, Q5 tail mirror and its reference, rppd loads and base feeds, Cc, Co |
| fe_core | the drawn core: lna_core and balun_core |
| bias_base | drawn as bias_base_loop: an NMOS reference mirror of four diode and four copy units (5 by 4 um, each its own instance); a loop that holds Qref, one npn13G2 at Q1's density, at one eighth of Q1's current through an rppd sense and reference pair; a base-current mirror of two hv PMOS units to Qref and sixteen to Q1; the unit current out to iaux; enable logic, a switched header and the off-state pulldowns |
| bias_cascode | drawn as bias_cascode_loop: vcas and vbb from one rppd chain with a switch at its foot, the tail reference current from an NMOS pass device held by a loop; enable logic, switched headers, a 2 uA hold of vcas and vbb while off |
| coil | lumped coil, Q of 15 at 30 GHz |
| enakora | the IP: enakora_body with both bias loops closed |
| enakora_body | fe_core, seven coils, both bias blocks, 15 pH from the core's ground to ground; each bias loop's break brought out as two ports |
| mixer_quad | the load: four sg13_lv_nmos switches with rppd and cap_cmim IF loads |

The drawn blocks measure as the next table gives (`make layout-png`; the sizes are
the GDS bounding boxes that the layout scripts write).

| block | size (um) | area (um2) | devices in its extraction |
|---|---|---|---|
| fe_core | 118.8 by 77.8 | 9243 | the core's npn13G2, rppd and cap_cmim |
| bias_base_loop | 129.4 by 162.7 | 21053 | 74 |
| bias_cascode_loop | 115.4 by 115.4 | 13317 | 78 |

![fe_core layout](doc/fe_core_layout.png)

![bias_base_loop layout](doc/bias_base_layout.png)

![bias_cascode_loop layout](doc/bias_cascode_layout.png)

bias_base_loop places its four reference diodes and four copies as a common
centroid with dummies, its sense and reference rppd side by side, and its
error-amplifier pair interdigitated; bias_cascode_loop does the same for its
sense and reference pair and its amplifier pair.

## 2. Results

The tables below give each row of the specification at every corner, from the CI
run of a3820d1 on 2026-12-22 (`.ci/run` on a clean clone with an empty HOME, which calls
`make test`, so `signoff run` on each of the four configurations in signoff/).
Every figure is extracted: fe_core, bias_base_loop and bias_cascode_loop run as
Magic's C-only extractions of their layouts, while the coils and the quad are
schematics (signoff labels every row "met on the schematic" all the same; the rows
core_extracted and bias_extracted show what ran, and signoff/pending holds the
label). signoff/core.toml, signoff/bias_base.toml and signoff/bias_cascode.toml
pass (DRC clean, LVS matched, each block's own row met at every corner). The phase
error with mismatch is the worst of 30 fixed-seed samples at tt. The IIP3 row and
the model's gain agreement are the behavioural model's, fitted at each corner on
the extracted circuit by the model bench; every planted fault is caught. The whole
datasheet, with min, typ and max over the corners, is doc/datasheet.rst (Enakora
datasheet).

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| function, transient gain at 30 GHz (dB) | >= 15 | 23.37 | 24.16 | 22.01 | 24.67 | 23.18 |
| differential gain, band (dB) | >= 15 | 21.35 | 22.21 | 20.30 | 22.42 | 21.37 |
| noise figure, band (dB) | <= 5.0 | 2.22 | 1.98 | 3.31 | 1.36 | 2.32 |
| S11, band (dB) | <= -8 | -13.93 | -14.15 | -12.13 | -11.86 | -12.52 |
| phase error, band (deg) | <= 5 | 0.97 | 1.53 | 0.44 | 0.94 | 0.98 |
| phase error, mismatch (deg) | <= 5 | 2.97 | | | | |
| Rollett k, 1 to 60 GHz | > 1 | 444 | 314 | 326 | 597 | 560 |
| mu, 1 to 60 GHz | > 1 | 1.94 | 1.91 | 1.84 | 2.01 | 1.90 |
| supply power (mW) | <= 27 at tt | 24.10 | | | | |
| Vce at the operating point (V) | <= 1.5 | 1.15 | 1.10 | 1.13 | 1.19 | 1.12 |
| Vce in the two-tone run (V) | <= 1.5 | 1.36 | 1.31 | 1.29 | 1.46 | 1.33 |
| start-up (us) | <= 10 | 1.17 | 1.22 | 1.29 | 1.08 | 1.15 |
| IIP3 on the model (dBm) | >= -18 | -4.51 | -8.94 | 1.14 | -6.12 | -6.46 |
| model gain against extracted (dB) | <= 1.0 | 0.047 | 0.079 | 0.079 | 0.027 | 0.027 |
| noise figure, band, stretch (dB) | <= 3.5 at tt | 2.22 | | | | |
| amplitude imbalance, stretch (dB) | <= 0.5 at tt | 0.19 | | | | |

The supply power binds at tt only; it is 27.84 mW at fast_cold and 26.66 mW at
fast_hot, 0.7 to 1.8 mW more than before the bias blocks were rebuilt for this
release (the base-current mirror, the enable logic and the holds; 23.10 mW at tt
before).

The project adds rows of its own, from the same run. Mode 1 is receive (en high),
mode 2 power-down (en low).

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| phase_error_3sigma, mean + 3 sigma of 30 samples (deg) | <= 5 at tt | 3.45 | | | | |
| phase_error_3sigma_slow_hot, stretch (deg) | <= 5 | | | 3.25 | | |
| iip3_typical, the model's intercept at tt, the planted model fault's row (dBm) | >= -18 at tt | -4.51 | | | | |
| twotone_iip3, transistors' intercept from -41 dBm tones (dBm) | >= -15 | -4.84 | -8.86 | -1.85 | -6.44 | -6.26 |
| stability_kick, late ringing over first response | <= 0.1 | 0.0150 | 0.0134 | 0.0127 | 0.0168 | 0.0163 |
| q1_current (mA) | 4.25 to 5.75 | 4.95 | 4.80 | 4.76 | 5.14 | 5.05 |
| q1_current_spread, sigma/mean of Ic(Q1) over 30 samples | <= 0.05 at tt | 0.0235 | | | | |
| bias_stall, share of 30 samples whose bias stalls | = 0 at tt | 0 | | | | |
| lv_rating_on, greatest sg13_lv terminal voltage, mode 1 (V) | <= 1.32 | 0.90 | 1.11 | 0.91 | 0.89 | 0.83 |
| standby_current, supply current, mode 2 (uA) | <= 5 | 1.73 | 1.08 | 1.50 | 2.08 | 2.78 |
| standby_iref_pin, iref pin, mode 2 (V) | <= 0.9 | 0.109 | 0.093 | 0.163 | 0.071 | 0.118 |
| on_time, en rising to settled (us) | <= 2 | 0.60 | 0.82 | 0.79 | 0.49 | 0.49 |
| on_peak_q1_current, through turn-on (mA) | <= 7.5 | 5.42 | 5.17 | 4.76 | 6.48 | 6.09 |
| off_time, en falling to under 1% (us) | <= 0.5 | 0.023 | 0.029 | 0.032 | 0.017 | 0.019 |
| standby_vce, greatest npn13G2 Vce, mode 2 and both edges (V) | <= 1.5 | 1.31 | 1.32 | 1.30 | 1.39 | 1.41 |
| lv_rating_standby, greatest sg13_lv terminal voltage, mode 2 and both edges (V) | <= 1.32 | 1.14 | 1.22 | 1.08 | 1.20 | 1.12 |
| bias_loop_base_margin, inside the whole circuit (deg) | >= 45 | 76.9 | 74.2 | 84.4 | 54.6 | 75.8 |
| bias_loop_cascode_margin, inside the whole circuit (deg) | >= 45 | 103.6 | 104.9 | 107.8 | 100.9 | 106.1 |
| core_extracted, fe_core ran as Magic's extraction | = 1 | 1 | 1 | 1 | 1 | 1 |
| bias_extracted, both bias blocks ran as Magic's extractions | = 1 | 1 | 1 | 1 | 1 | 1 |
| tail_wire, extracted wiring on the balun's tail (fF) | <= 6 | 1.66 | 1.66 | 1.66 | 1.66 | 1.66 |

Each drawn bias block has its own configuration and row, judged on the block alone
with its loop closed, extracted, from the same run.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| iaux_per_iref (signoff/bias_base.toml), unit current out per delivered reference | 0.119 to 0.131 | 0.1260 | 0.1201 | 0.1234 | 0.1289 | 0.1300 |
| itail (signoff/bias_cascode.toml), tail reference current (mA) | 0.456 to 0.684 | 0.536 | 0.525 | 0.501 | 0.570 | 0.559 |

The 30 mismatch samples at tt spread as the next table gives (the ac and power
benches' samples in the same run; sigma is the sample standard deviation).

| figure | least | greatest | mean | sigma |
|---|---|---|---|---|
| phase error, band (deg) | 0.22 | 2.97 | 1.29 | 0.72 |
| differential gain, band (dB) | 20.93 | 21.59 | 21.36 | 0.14 |
| S11, band (dB) | -15.17 | -11.01 | -13.68 | 1.16 |
| amplitude imbalance, band (dB) | 0.01 | 0.38 | 0.19 | 0.10 |
| Ic(Q1) (mA) | 4.698 | 5.265 | 4.943 | 0.116 |

The kit draws one area factor for each npn13G2, with a sigma of 10% whatever its
size. Q3's collector-base capacitance follows it and set the phase spread, so the
pair is Nx=4 (Enakora design failures, section 5). Ic(Q1) now spreads with a sigma
of 2.35% of its mean: Q1's base is fed by a base-current mirror eight times
Qref's, so Q1 copies Qref whatever the area of either, and the reference is an
NMOS mirror of separate long units (5.5). `make q1-spread` of 2026-12-22 gives
each group's share of that spread: Q1 1.68%, Qref 1.46%, the base-current mirror
0.68%, bias_base's resistors 0.43%, the reference diodes and copies 0.21% and
0.22%. `make yield` of 2026-12-22 ran 300 fixed-seed samples at slow_cold and 300
at slow_hot: no sample stalled and none left 4.25 to 5.75 mA; Ic(Q1) spans 4.48 to
5.10 mA over the 600 (records/yield.md).

The transistors' intercept is read from -44 and -41 dBm tones, where IM3 rises
with a slope within 0.2 of 3, and the bench fails otherwise. At slow_hot the
checked slope from -41 to -38 dBm was 2.80, just outside the window, because the
balun's IM3 partly cancels the LNA's there; 3 dB lower it is 2.88 (Enakora design
failures, 7.5). The lowest intercept, -8.86 dBm at slow_cold, lies about 9 dB over
the -18 dBm that the IIP3 row asks of the model. Tones of -25 dBm read 2 to 9 dB
lower, because they lie past the onset of IM3 near -28 dBm per tone, where the
balun's pair runs out of tail current (Enakora design failures, section 7). The
-25 dBm run sets the two-tone Vce row; its 1.46 V at fast_cold is the closest to a
rating of any figure.

The model's intercept is read on the model, into 100 ohm a side, from a complex
third-order term fitted on four levels of a 30 GHz compression run of the extracted
circuit, whose residual must stay within 0.1 dB and 1 deg. It lies within 0.33 dB
of the transistors' -41 dBm two-tone figure at every corner but slow_hot, where it
reads 1.14 against -1.85 dBm, the corner where the two-tone product sits in a
partial null (Enakora design failures, 7.4). The one-off two-tone record at tt, with
-41 and -35 dBm tones over four whole beats, gives the transistors -5.14 dBm against
the model's -4.51 dBm (records/twotone_record.md). The planted model
fault draws the tail's sense resistor at a quarter of its width; on a copy with its
patch the model's intercept fell to -23.3 dBm at tt, and the fault must fail
iip3_typical, the intercept row at tt alone (Enakora design failures, 9.9).

The noise figure is an estimate from .noise with the quad held by a static LO,
because ngspice has no periodic noise analysis. The two bias-loop margins are taken
with each loop opened inside the whole circuit (benches/loops.sp). The crossings of
the ranges are recorded in the review findings (Enakora review findings, section 3).

## 3. Getting started

These two commands set up and run everything on a fresh machine, from a clone:

```
make function    # the main job: the three blocks drawn, then the whole circuit in transient at tt
make test        # the tests: pytest, the layouts, then signoff run on every configuration in signoff/
```

`make layout` draws fe_core, bias_base_loop and bias_cascode_loop into
build/layout/ (the kit's npn13G2 PCells, Magic, then EXTBlock on the rppd cells),
and every target that simulates them runs it first, since no GDS is committed.
`make layout-png` redraws the pictures above, and `make antenna` runs the kit's
KLayout antenna deck on each drawn block, on one thread (signoff runs no antenna
rules; 0 violations on each block on 2026-12-22).
`make yield` runs the yield bench on 300 fixed-seed mismatch samples at slow_cold
and at slow_hot and writes records/yield.md; `make q1-spread` reruns the power
bench's 30 samples at tt with one device group drawn at a time and prints each
group's share of Ic(Q1)'s spread. Both run outside CI.
`make crossings` runs, outside CI, each block's bench and the whole circuit's ac,
power, noise, loops, twotone and standby benches at the crossings of the ranges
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
commit a3820d1 on 2026-12-22 it took 18 min 17 s (97 pytest cases; SIGNOFF PASS
bias_base, bias_cascode, core and enakora; the whole circuit's benches 760 s and the
three planted faults of enakora 299 s), while other simulations shared the
machine's eight cores (up to three at a time). On the same clone `make function` took 23 s, the drawing of
the three blocks included.

The project needs these tools on the machine:

| tool | use |
|---|---|
| signoff | the project's sign-off: it runs the benches at every corner and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with the kit's OSDI models |
| OpenVAF | compiles the behavioural model, model/enakora.va, in the model bench and its tests |
| Magic 8.3 | draws the three blocks from the kit's generators |
| KLayout's Python module ($PYTHON_EXE) | the kit's npn13G2 PCells, EXTBlock on the rppd cells, the layout pictures |
| KLayout | the kit's antenna deck (`make antenna`, outside CI) |
| IHP SG13G2 kit under $PDK_ROOT | device models, generators and rule decks |
| Python 3 with NumPy and pytest | the measurement code and its tests |

## 4. Repository

| folder | contents |
|---|---|
| cells/ | the circuit, one block a file |
| layout/ | the Magic scripts that draw fe_core, bias_base_loop and bias_cascode_loop, their make rules and helpers, and the antenna target's reader |
| benches/ | ngspice decks (ac, noise, stability, power, standby, yield, loops, twotone, function), their post scripts, block benches in blocks/, the model's command bench model.py with its decks in model/, the two-tone record's decks, and q1_spread.py |
| model/ | the behavioural model, enakora.va, which the model bench compiles with OpenVAF |
| records/ | the two-tone record and the bias yield record, their generators, the record's configuration and its plot's generator |
| measure/ | noise figure, mixed-mode k and mu, tone phasors, intercepts and slopes, settling, kick ringing, the reader of the netlist that ran, and the model's fits |
| tests/ | pytest cases with known answers; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| signoff/ | the four configurations, the locked rows and corners, and the pending list |
| crossings/ | the configuration of the crossings runs, with its own corners; CI does not run it |
| doc/ | the datasheet, the design review table, what its tests showed, the design failures, the layout pictures; the datasheet's plots in doc/plots/, its tables and the PSNIM table, with their generators |

## 5. Open items

signoff/pending lists what is not yet built or not judged by signoff, and CI prints
it. Its three rows have keys of the project's own, which signoff does not match to
its checks: nothing fails under the label or the antenna rules, and a signoff key
there (first enakora:spec:* and bias_*:drc:antenna) turned a bench's error into an
open item and drew signoff's note to remove the row.

- capacitive_mixer: the specification's later work, the anti-series-varactor
  triple-balanced capacitive mixer (mode 3), is not signed off. A first cut of its
  cell (cells/cap_mixer.spice), of the IP in mode 3 (cells/enakora_cm.spice), of
  the varactor bench (benches/blocks/varactor.sp) and of the chain's benches
  (benches/cm_*) is in the repository; none is in signoff/enakora.toml or run by
  CI. Run at tt alone (signoff sim, 2026-12-22, cap_mixer as its schematic, fe_core
  and both bias blocks extracted; design failures, section 10): conversion gain
  9.2 dB, LO leakage at rfin -146 dBm, 24.2 mW, and at most Vce 1.19 V and sg13_lv
  1.02 V in the benches that print them, meet their budgets; the noise
  figure estimate, 14.1 dB, misses 6 dB; the mixer's own intercept, +15.9 dBm,
  misses the +24 dBm aim; the two-tone run does not resolve its products, so the
  chain's intercept has no figure. No other corner was run.
- extraction_label: signoff labels every row of signoff/enakora.toml "met on the
  schematic", though the three drawn blocks run as their extractions; the rows
  core_extracted and bias_extracted stand in.
- bias_antenna: signoff runs no antenna rules on the bias blocks, which hold
  MOS gates; `make antenna` stands in.

Every row of the specification and every project row is met at every corner. The
layouts' wires were drawn to the DRC rules, and their current densities against the
kit's electromigration limits were not checked.
