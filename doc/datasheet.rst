=========================================================
Enakora: Ka-band receive front end, one element channel
=========================================================

IHP SG13G2, 27.5 to 32.5 GHz. Every figure here names the run that made it and says
whether it comes from the extracted layout, the schematic or the behavioural model.
"Extracted" means that fe_core, the drawn core, ran as Magic's C-only extraction of
its layout, while the bias blocks, the coils and the quad ran as schematics.

1. Description
==============

Enakora is the receive front end of one element channel of a 5G phased-array
receiver. A single-ended 50 ohm input feeds a cascode LNA of npn13G2 devices with
inductive emitter degeneration. An extra cap_cmim from Q1's base to its emitter
(Cex) sets power-constrained simultaneous noise and input matching (PSNIM). An
emitter-coupled active balun follows the LNA and drives a passive switching quad of
sg13_lv NMOS, the mixer, which is the IP's load. Two bias generators, fed from one
reference current, set the LNA's current, its cascode base, the balun's bases and
its tail. Nothing is trimmed: every balun error is an untrimmed figure. The coils
are lumped models with a Q of 15 at 30 GHz and sit outside the drawn core.

A Verilog-A behavioural model (model/enakora.va, compiled by OpenVAF) covers the
input impedance, the gains, the noise, a complex third-order term, the balun's
imbalance and phase error, and the outputs' impedances. It is fitted at each
corner on the extracted circuit (section 7).

2. Block diagram
================

::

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

3. Pins
=======

The IP is the subcircuit ``enakora`` of cells/enakora.spice. Its pins are listed in
the next table.

.. csv-table::
   :header-rows: 1
   :widths: 8 12 60

   pin, kind, function
   rfin, RF input, "single-ended 50 ohm input; AC-coupled inside by Cin (22 um cap_cmim), no DC on the pin"
   outp, RF output, "balun output to the quad's input, AC-coupled inside by a 600 fF cap_cmim; its DC is the load's"
   outn, RF output, "the other balun output, in antiphase to outp"
   iref, bias input, "reference current, 100 uA sourced into the pin"
   vcc, supply, "1.9 to 2.1 V; the coils Lc, LLp and LLn return their RF current to it"
   gnd, ground, "ground of the core (through an estimated 15 pH) and of the bias blocks"

The quad (cells/mixer_quad.spice) is the load of every bench and is not part of the
IP. Its LO pins and its 1.2 V supply (vlo) belong to the mixer.

4. Operating conditions
=======================

The IP is characterised over the conditions of the next table. The five corners
combine them as the specification's corner list does.

.. csv-table::
   :header-rows: 1
   :widths: 30 10 10 10 40

   condition, min, typ, max, note
   supply vcc (V), 1.9, 2.0, 2.1, "1.9 V at the slow corners, 2.1 V at the fast ones"
   temperature (C), -40, 27, 85, ""
   reference current into iref (uA), "", 100, "", "from a source of 100 kohm in parallel with 1 pF"
   RF source, "", 50 ohm, "", "single-ended"
   quad supply and LO level vlo (V), 1.08, 1.2, 1.32, "LO 0 to vlo, 29 GHz, 4 ps edges, through 50 ohm"

The corners are tt (tt, 2.0 V, 27 C); slow_cold and slow_hot (ss devices, worst-case
resistors, capacitors and HBTs, 1.9 V, -40 and 85 C); fast_cold and fast_hot (ff
devices, best-case passives, 2.1 V, -40 and 85 C).

5. Electrical characteristics
=============================

The gain is defined as it is measured: the differential voltage at the quad's input,
v(outp) - v(outn), over half the source's EMF, that is over the port voltage that a
matched source would give. The transducer power gain, the power into the quad over
the source's available power, is given beside it; at 30 GHz the voltage gain reads
5.4 to 7.7 dB above it over the corners, the quad's input being a higher impedance
than the 50 ohm source. The noise figure is an
estimate from .noise with the quad's LO held static, since ngspice has no periodic
noise analysis. The band is 27.5 to 32.5 GHz.

The next table gives the least, typical (tt) and greatest value of each figure over
the five corners, with the corner of each extreme and whether it comes from the
extracted circuit or the model.

.. generated: characteristics

Generated by doc/tables.py from ``signoff sim -j 6 signoff/enakora.toml ac noise stability function power loops twotone model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/signoff/datasheet.all`` of 2026-12-21 22:12 UTC (commit d2c8481).

.. csv-table::
   :header-rows: 1
   :widths: 34 6 7 7 7 10 10 9

   figure,unit,min,typ,max,corner of min,corner of max,from
   "voltage gain at 30 GHz, switching LO (function)",dB,21.93,23.3,24.56,slow_hot,fast_cold,extracted
   "voltage gain, least over the band, static LO",dB,20.23,21.29,22.32,slow_hot,fast_cold,extracted
   "voltage gain at 30 GHz, static LO",dB,21.16,22.11,23.06,slow_hot,fast_cold,extracted
   "transducer power gain into the quad, least over the band",dB,12.49,14.97,16.95,slow_hot,fast_cold,extracted
   transducer power gain into the quad at 30 GHz,dB,13.42,15.79,17.68,slow_hot,fast_cold,extracted
   "noise figure, greatest over the band (.noise, static LO)",dB,1.364,2.224,3.313,fast_cold,slow_hot,extracted
   "noise figure at 30 GHz (.noise, static LO)",dB,1.337,2.149,3.158,fast_cold,slow_hot,extracted
   "S11, greatest over the band",dB,-14.18,-13.89,-11.79,slow_cold,fast_cold,extracted
   "balun phase error, greatest over the band",deg,0.5877,1.083,1.315,slow_hot,slow_cold,extracted
   "balun amplitude imbalance, greatest over the band",dB,0.2013,0.2244,0.2244,fast_cold,tt,extracted
   "IIP3, tones at 29.5 and 30.5 GHz",dBm,-8.485,-5.572,0.7071,slow_cold,slow_hot,model
   "IIP3 of the transistors, -38 dBm tones, static LO",dBm,-8.178,-5.824,-1.59,slow_cold,slow_hot,extracted
   "input 1 dB compression point at 30 GHz, static LO",dBm,-20.32,-19.58,-18.28,fast_cold,slow_hot,extracted
   "model's gain at 30 GHz against the circuit's, switching LO",dB,0.02668,0.04623,0.07845,fast_hot,slow_hot,model
   "Rollett k, least from 1 to 60 GHz",1,317.5,447.7,603.7,slow_cold,fast_cold,extracted
   "mu, least from 1 to 60 GHz",1,1.842,1.943,2.011,slow_hot,fast_cold,extracted
   "supply power, settled",mW,20.02,23.1,26.03,slow_hot,fast_cold,extracted
   Q1 collector current,mA,4.721,4.941,5.226,slow_hot,fast_hot,extracted
   greatest Vce at the operating point,V,1.098,1.119,1.213,slow_hot,fast_cold,extracted
   greatest Vce in the -25 dBm two-tone run,V,1.265,1.332,1.431,slow_hot,fast_cold,extracted
   "start-up, 1 us supply ramp to 1% of the settled current",us,1.347,1.754,3.007,fast_cold,slow_hot,extracted
   phase margin of the bias_base loop,deg,53.19,72.92,89.07,fast_cold,slow_hot,extracted
   phase margin of the bias_cascode loop,deg,97.88,101.3,108.2,fast_cold,slow_hot,extracted

.. end generated: characteristics

The balun's phase error with mismatch is read on 30 fixed-seed samples at tt
(extracted core, ``make datasheet-plots`` of 2026-12-21 21:49 UTC): 0.22 to 3.18
deg, the specification's limit being 5 deg. The amplitude imbalance of the same
samples spans 0.02 to 0.40 dB.

6. The PSNIM capacitor
======================

Cex, a 3 um cap_cmim from Q1's base to its emitter, adds to Q1's base-emitter
capacitance and so lets the input match the source and the noise optimum together
at Q1's designed current. The next table gives the noise figure and S11 at tt with
Cex and with Cex removed from the extracted core, at the same current (``make
psnim``, doc/psnim.py, run of 2026-12-21 22:10 UTC; extracted core). Lb, Le and the
bias stay as designed with Cex, so the right-hand column is the same circuit with its
capacitor left out, not a circuit matched without it.

.. csv-table::
   :header-rows: 1
   :widths: 40 6 10 10 10

   figure, unit, with Cex, without Cex, difference
   noise figure worst over 27.5 to 32.5 GHz, dB, 2.224, 2.227, +0.002
   noise figure at 30 GHz, dB, 2.149, 2.186, +0.037
   S11 worst over 27.5 to 32.5 GHz, dB, -13.888, -11.099, +2.789
   S11 at 30 GHz, dB, -18.123, -15.249, +2.874
   Ic(Q1) settled (power bench), mA, 4.941, 4.941, +0.000
   supply power settled (power bench), mW, 23.097, 23.097, +0.000

On the extracted circuit Cex buys 2.8 dB of S11 at the same noise figure (0.04 dB
at 30 GHz): it is the input match that the capacitor sets at this current.

.. image:: plots/psnim.png
   :alt: noise figure and S11 at tt with and without Cex

7. Behavioural model
====================

model/enakora.va has the IP's signal pins: rfin, outp and outn. With s = jw and the
lag L(s) = 1 / (1 + s / (2 pi fp)), its equations are:

::

  input        Zin = rin + s lin + 1 / (s cin)               rfin to ground
  noise        x0  = V(rfin) + en                            white, V/sqrt(Hz)
  LNA          u   = sum_k g_k L^k x0,  k = 0..5              u stands for v(c2)
  third order  w   = u + k3r u^3 + k3i d(u^3)/dt / (2 pi f0)  at f0: u + k3 u^3
  balun        z   = sum_k b_k L^k w,   k = 0..3              siemens
  outputs      i_p = z A_p,  i_n = -z 10^(-imb_db/20) A_n     all-pass lag on the late side
  each output  Zout = 1 / (s co) + 1 / (gt + s ct + 1 / (rt + s lt)), in parallel
               with the Norton current
  across       I into outn += sum_k y21_k L^k V(outp);  I into outp += sum_k y12_k L^k V(outn)

The model bench (benches/model.py, one command bench run at every corner by CI)
fits it on the extracted circuit at the same corner:

* an AC run over the band with the quad's LO held static gives S11 (Zin, a series
  R-L-C), v(c2)/v(rfin) and the outputs' Norton currents per volt at c2 with both
  outputs shorted (the LNA and balun gains, lag-basis fits), the imbalance and phase
  error of those currents at 30 GHz, and from 1 to 100 GHz each output's impedance
  and the current into the other, shorted output (the cross admittances);
* .noise gives en at 30 GHz, the quad's own share taken out;
* a 30 GHz single-tone transient at eight levels from -40 to -11 dBm gives the
  complex third-order term from the four lowest, where the cubic holds (the fit's
  residual there must stay within 0.1 dB and 1 deg), and the input 1 dB compression
  point from the whole run.

It then runs the model: its intercept with tones at 29.5 and 30.5 GHz into 100 ohm
a side (the term was fitted on the circuit driving the quad, so it already holds the
quad's distortion), and, in one transient beside the extracted circuit, its 30 GHz
gain with the switching LO at -40 dBm, a level and a run that no fit uses. The
specification's rows iip3 and model_gain_agreement judge these two figures.

The next table compares the model with the circuit at each corner, and gives the
errors of the fits.

.. generated: model check

Generated by doc/tables.py from ``signoff sim -j 6 signoff/enakora.toml ac noise stability function power loops twotone model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/signoff/datasheet.all`` of 2026-12-21 22:12 UTC (commit d2c8481).

.. csv-table::
   :header-rows: 1
   :widths: 40 6 9 9 9 9 9

   figure,unit,tt,slow_cold,slow_hot,fast_cold,fast_hot
   "gain at 30 GHz, switching LO: circuit",dB,23.31,24.13,21.94,24.57,23.16
   "gain at 30 GHz, switching LO: model",dB,23.35,24.2,22.02,24.59,23.18
   "gain at 30 GHz, static LO: circuit",dB,22.11,23.04,21.16,23.06,22.12
   "gain at 30 GHz, static LO: model",dB,22.15,23.1,21.23,23.07,22.14
   noise figure at 30 GHz: circuit,dB,2.149,1.924,3.158,1.337,2.246
   noise figure at 30 GHz: model,dB,2.147,1.922,3.153,1.337,2.245
   S11 over the band: circuit,dB,-13.89,-14.18,-12.17,-11.79,-12.67
   S11 over the band: model,dB,-14.26,-14.63,-11.79,-11.88,-12.93
   imbalance over the band: circuit,dB,0.2244,0.2099,0.2128,0.2013,0.2195
   imbalance over the band: model,dB,0.2923,0.334,0.3389,0.2281,0.2526
   phase error over the band: circuit,deg,1.083,1.315,0.5877,0.9645,1.11
   phase error over the band: model,deg,1.514,2.195,1.257,1.196,1.327
   "IIP3: model, two tones",dBm,-5.572,-8.485,0.7071,-7.429,-8.002
   "IIP3: circuit, cubic of the compression run",dBm,-5.345,-8.483,0.9662,-7.422,-7.963
   "IIP3: circuit, -38 dBm two tones",dBm,-5.824,-8.178,-1.59,-7.723,-7.943
   "cubic fit residual, greatest",dB,0.0009096,0.001869,0.0008491,0.001052,0.0007521
   "cubic fit residual, greatest",deg,0.004406,0.005511,0.002869,0.007699,0.003257
   LNA gain fit error over the band,dB,0.0133,0.005527,0.04469,0.02181,0.02435
   Zin fit: S11 error over the band,dB,0.8127,0.5998,0.5338,0.5872,1.439
   Zout fit error over the band,%,2.525,3.69,3.552,1.64,1.622
   "Zout fit error, 1 to 100 GHz",%,19.88,24.23,22.57,16.06,15.42
   "cross admittance outp to outn, of Y11",%,23.4,25.51,24.33,21.92,21.2

.. end generated: model check

The model's parameters at each corner are those of the next table.

.. generated: model parameters

Generated by doc/tables.py from ``signoff sim -j 6 signoff/enakora.toml ac noise stability function power loops twotone model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/signoff/datasheet.all`` of 2026-12-21 22:12 UTC (commit d2c8481).

.. csv-table::
   :header-rows: 1
   :widths: 8 8 30 9 9 9 9 9

   parameter,unit,meaning,tt,slow_cold,slow_hot,fast_cold,fast_hot
   rin,ohm,input series resistance,39.479,37.888,34.117,48.219,41.439
   lin,H,input series inductance,3.1476e-10,3.1943e-10,3.407e-10,2.7293e-10,3.0561e-10
   cin,F,input series capacitance,8.4602e-14,8.7275e-14,9.0112e-14,7.933e-14,8.0291e-14
   en,V/sqrt(Hz),input-referred noise voltage at the port,3.0809e-10,2.8244e-10,3.6986e-10,2.656e-10,3.2856e-10
   fp,Hz,pole of the lag basis of both gains,3e+10,3e+10,3e+10,3e+10,3e+10
   g0,1,"LNA gain, lag term 0",46.149,77.262,124.27,-19.549,9.1456
   g1,1,"LNA gain, lag term 1",-340.72,-511.33,-698.75,41.246,-137.29
   g2,1,"LNA gain, lag term 2",1063,1501.8,1849.8,48.488,539.94
   g3,1,"LNA gain, lag term 3",-1828.5,-2447,-2713.2,-355.17,-1093
   g4,1,"LNA gain, lag term 4",1681.2,2158.8,2182.8,511.1,1115.6
   g5,1,"LNA gain, lag term 5",-694.88,-853.1,-756.24,-281.19,-507.95
   k3r,1/V^2,"third-order coefficient at c2, in phase",-0.0016496,1.2419,0.018524,-0.085878,-0.60368
   k3i,1/V^2,"third-order coefficient at c2, in quadrature at f0",0.69517,-0.37047,0.21999,0.83412,1.1905
   f0,Hz,centre frequency of the quadrature term and of the phase error,3e+10,3e+10,3e+10,3e+10,3e+10
   b0,S,"balun transconductance, lag term 0",0.0034487,0.0039142,0.0042097,0.0030503,0.002883
   b1,S,"balun transconductance, lag term 1",-0.02159,-0.022873,-0.023054,-0.021782,-0.020155
   b2,S,"balun transconductance, lag term 2",-0.00081509,0.0010357,0.0033402,-0.0015925,-0.0029187
   b3,S,"balun transconductance, lag term 3",-0.0026847,-0.0038134,-0.0020594,-0.0065201,-0.0011914
   imb_db,dB,n output's current below p's at f0,0.29563,0.32101,0.35172,0.23721,0.27532
   phase_deg,deg,n output's lag from antiphase at f0,0.9824,1.0395,2.056,0.70695,0.82515
   co_p,F,p output: series coupling capacitance,6.2586e-13,6.8999e-13,6.8815e-13,5.6404e-13,5.6243e-13
   gt_p,S,p output: shunt conductance,0,0,0,0,0
   ct_p,F,p output: shunt capacitance,3.156e-14,3.0942e-14,3.0472e-14,3.1136e-14,3.1291e-14
   rt_p,ohm,p output: resistance of the shunt R-L branch,154.12,161.5,166.28,140.58,144.47
   lt_p,H,p output: inductance of the shunt R-L branch,1.4687e-10,4.7229e-11,2.4282e-11,2.1994e-10,2.1648e-10
   co_n,F,n output: series coupling capacitance,6.0471e-13,6.6297e-13,6.6306e-13,5.4627e-13,5.4611e-13
   gt_n,S,n output: shunt conductance,0,0,0,0,0
   ct_n,F,n output: shunt capacitance,2.9434e-14,2.9993e-14,3.0224e-14,2.8608e-14,2.8827e-14
   rt_n,ohm,n output: resistance of the shunt R-L branch,160.54,174.86,177.67,143.94,146.15
   lt_n,H,n output: inductance of the shunt R-L branch,4.0335e-10,3.9423e-10,3.838e-10,4.1589e-10,4.0982e-10
   y21_0,S,"current into outn per volt at outp, lag term 0",0.0010093,0.001596,0.0016391,0.00059431,0.00053651
   y21_1,S,"current into outn per volt at outp, lag term 1",-0.0096608,-0.012519,-0.012293,-0.0075341,-0.0072487
   y21_2,S,"current into outn per volt at outp, lag term 2",0.017098,0.021632,0.021177,0.013469,0.013253
   y21_3,S,"current into outn per volt at outp, lag term 3",-0.010284,-0.012934,-0.012692,-0.0080039,-0.0080526
   y12_0,S,"current into outp per volt at outn, lag term 0",-0.00013519,-0.0001431,-0.00014584,-0.0001094,-0.00012488
   y12_1,S,"current into outp per volt at outn, lag term 1",-0.00011413,-0.00011842,-0.00018647,-7.8405e-05,-0.00010196
   y12_2,S,"current into outp per volt at outn, lag term 2",0.00015276,0.00016517,0.00030538,4.2584e-05,0.00012748
   y12_3,S,"current into outp per volt at outn, lag term 3",-1.471e-05,-1.7232e-05,-6.0929e-05,5.8463e-06,-7.2941e-06

.. end generated: model parameters

8. Curves
=========

Each curve comes from bench output, made by the generator that its caption names.

.. image:: plots/gain.png
   :alt: differential voltage gain against frequency at the five corners

Voltage gain (static LO) against frequency at the five corners; extracted core,
``make datasheet-plots`` (doc/plots/plots.py) of 2026-12-21.

.. image:: plots/nf.png
   :alt: noise figure against frequency at the five corners

Noise figure (.noise, static LO) at the five corners; extracted core, same run.

.. image:: plots/s11.png
   :alt: S11 against frequency at the five corners

S11 at the five corners; extracted core, same run.

.. image:: plots/balun.png
   :alt: phase error and imbalance against frequency with the mismatch spread

Balun phase error and amplitude imbalance at tt, nominal and the 30 fixed-seed
mismatch samples; extracted core, same run.

.. image:: plots/stability.png
   :alt: Rollett k and mu from 1 to 60 GHz at the five corners

Rollett k and mu of the mixed-mode differential two-port from 1 to 60 GHz at the
five corners; extracted core, same run.

.. image:: plots/twotone_spectrum.png
   :alt: two-tone output spectrum, extracted circuit against the model

Two-tone output spectrum at tt, tones at 29.5 and 30.5 GHz of -41 and -35 dBm: the
extracted circuit into the quad with a static LO against the model
(records/twotone_plot.py, from ``make twotone-record`` of 2026-12-21 22:05 UTC; the
record is records/twotone_record.md). The transistors' intercept there is -6.15 dBm
against the model's -5.57 dBm.

.. image:: fe_core_layout.png
   :alt: layout of fe_core

The drawn core, fe_core: 118.8 by 77.8 um, 9243 um2 (``make layout-png``,
layout/layout_png.py).

9. Application notes
====================

9.1 Reference current
---------------------

iref takes 100 uA, sourced into the pin. The benches feed it from a source of
100 kohm in parallel with 1 pF. bias_base mirrors it 1:8 onto a reference device at
Q1's current density and holds Q1's base through an rppd feed whose drop its
ballast matches, so Q1's current follows iref; bias_cascode takes a unit current
from bias_base and sets vcas, vbb and the tail's reference current with an NMOS
loop. Section 5 gives Q1's collector current at each corner, the phase margins of
both loops opened inside the whole circuit, and the start-up time from a 1 us supply
ramp. Only 100 uA has been simulated: the figures at any other reference current are
not characterised. Route iref as a quiet DC line.

9.2 LO drive
------------

The quad is the IP's load, and the figures above hold with it as the benches drive
it: a 29 GHz LO swinging 0 to vlo with 4 ps edges, complementary on the two gate
pairs, through 50 ohm, with vlo 1.08 to 1.32 V. The quad's channel sits at 0 V
through its IF loads, so an on switch has Vgs = vlo. The small-signal rows hold the
LO static (one pair on); with the LO switching, the 30 GHz gain is higher than the
static-LO AC gain (section 5 gives both), because the switching quad presents a
different load to the balun. A weaker LO or slower edges raise the switches'
resistance and were not simulated.

9.3 Supply decoupling
---------------------

The benches drive vcc from an ideal source. Inside the IP, vcas and vbb are
decoupled by 3.8 pF cap_cmim each in bias_cascode, vcas again by a 30 um cap_cmim in
the core, Q4's base by 1.35 pF, and the bias loops' dominant poles are on-chip
cap_cmim. The coils Lc, LLp
and LLn return the LNA's and balun's RF currents to vcc, so vcc must be a low
impedance at 30 GHz where they join it: place on-chip MIM decoupling at the coils'
supply ends, and keep the core's ground, estimated at 15 pH in the benches, as short.
A real supply network's impedance was not simulated.

10. Runs behind the figures
===========================

* Electrical characteristics, model check and model parameters: ``make
  datasheet-tables`` (doc/tables.py), the run named above each table.
* Curves: ``make datasheet-plots`` (doc/plots/plots.py; doc/plots/runs.txt names
  each run).
* PSNIM table: ``make psnim`` (doc/psnim.py; doc/psnim.csv).
* Two-tone record: ``make twotone-record`` (records/twotone_record.py;
  records/twotone_record.md).

CI (``.ci/run``, which calls ``make test``) runs the same benches at the same corners
through ``signoff run`` and holds every row to the specification; its figures are
the README's results table.
