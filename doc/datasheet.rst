=========================================================
Enakora: Ka-band receive front end, one element channel
=========================================================

IHP SG13G2, 27.5 to 32.5 GHz. Every figure here names the run that made it and says
whether it comes from the extracted layout, the schematic or the behavioural model.
"Extracted" means that the three drawn blocks, fe_core (the core) and the two bias
generators bias_base_loop and bias_cascode_loop, ran as Magic's C-only extractions
of their layouts, while the coils and the quad ran as schematics.

1. Description
==============

Enakora is the receive front end of one element channel of a 5G phased-array
receiver. A single-ended 50 ohm input feeds a cascode LNA of npn13G2 devices with
inductive emitter degeneration. An extra cap_cmim from Q1's base to its emitter
(Cex) sets power-constrained simultaneous noise and input matching (PSNIM). An
emitter-coupled active balun follows the LNA and drives a passive switching quad of
sg13_lv NMOS, the mixer, which is the IP's load. Two bias generators, fed from one
reference current, set the LNA's current, its cascode base, the balun's bases and
its tail. A 1.2 V CMOS input, en, switches the IP off (mode 2, section 6): both
generators then draw under 3 uA and hold every node of the core where no device
exceeds its rating, and the IP is back within 1 us of en's rising edge. Nothing is
trimmed: every balun error is an untrimmed figure. The coils are lumped models
with a Q of 15 at 30 GHz and sit outside the drawn core.

A Verilog-A behavioural model (model/enakora.va, compiled by OpenVAF) covers the
input impedance, the gains, the noise, a complex third-order term, the balun's
imbalance and phase error, and the outputs' impedances. It is fitted at each
corner on the extracted circuit (section 9).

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
 iref, en -> bias_base: NMOS reference mirror, loop on Qref  channel at 0 V,
         (Q1's density), base-current mirror 8:1 -> vb1;    gates 0 / vlo
         unit current iaux
 iaux, en -> bias_cascode: vcas, vbb from an rppd chain, tail reference itail
         from an NMOS loop; cap_cmim decoupling; en low: chain open, vcas and
         vbb held at 0.72 vcc from 2 uA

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
   iref, bias input, "reference current, 100 uA sourced into the pin; held near 0 V while en is low"
   en, logic input, "1.2 V CMOS, high = on (mode 1), low = off (mode 2), driven with logic edges (section 11.3); the benches drive it from vlo through 1 kohm"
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
   en high level (V), "", vlo, "", "from vlo through 1 kohm; low is 0 V"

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

Generated by doc/tables.py from ``signoff sim -j 6 signoff/enakora.toml ac noise stability function power standby loops twotone model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/signoff/datasheet.all`` of 2026-12-22 05:30 UTC (commit 3b55d27-dirty). signoff sim exited 1: it judges every row at every corner it runs, including supply_power, which binds at tt only.

.. csv-table::
   :header-rows: 1
   :widths: 34 6 7 7 7 10 10 9

   figure,unit,min,typ,max,corner of min,corner of max,from
   "voltage gain at 30 GHz, switching LO (function)",dB,22.01,23.37,24.67,slow_hot,fast_cold,extracted
   "voltage gain, least over the band, static LO",dB,20.3,21.35,22.42,slow_hot,fast_cold,extracted
   "voltage gain at 30 GHz, static LO",dB,21.24,22.18,23.16,slow_hot,fast_cold,extracted
   "transducer power gain into the quad, least over the band",dB,12.57,15.04,17.05,slow_hot,fast_cold,extracted
   transducer power gain into the quad at 30 GHz,dB,13.5,15.86,17.78,slow_hot,fast_cold,extracted
   "noise figure, greatest over the band (.noise, static LO)",dB,1.356,2.221,3.311,fast_cold,slow_hot,extracted
   "noise figure at 30 GHz (.noise, static LO)",dB,1.329,2.145,3.154,fast_cold,slow_hot,extracted
   "S11, greatest over the band",dB,-14.15,-13.93,-11.86,slow_cold,fast_cold,extracted
   "balun phase error, greatest over the band",deg,0.4377,0.9716,1.533,slow_hot,slow_cold,extracted
   "balun amplitude imbalance, greatest over the band",dB,0.1701,0.1908,0.2436,slow_hot,slow_cold,extracted
   "IIP3, tones at 29.5 and 30.5 GHz",dBm,-8.936,-4.509,1.135,slow_cold,slow_hot,model
   "IIP3 of the transistors, -41 dBm tones, static LO",dBm,-8.864,-4.837,-1.854,slow_cold,slow_hot,extracted
   "input 1 dB compression point at 30 GHz, static LO",dBm,-19.84,-19.1,-17.58,fast_cold,slow_hot,extracted
   "model's gain at 30 GHz against the circuit's, switching LO",dB,0.02673,0.04666,0.07915,fast_hot,slow_hot,model
   "Rollett k, least from 1 to 60 GHz",1,313.8,444.1,597,slow_cold,fast_cold,extracted
   "mu, least from 1 to 60 GHz",1,1.842,1.942,2.009,slow_hot,fast_cold,extracted
   "supply power, settled",mW,20.76,24.1,27.84,slow_hot,fast_cold,extracted
   Q1 collector current,mA,4.757,4.952,5.145,slow_hot,fast_cold,extracted
   greatest Vce at the operating point,V,1.098,1.147,1.187,slow_cold,fast_cold,extracted
   greatest Vce in the -25 dBm two-tone run,V,1.293,1.358,1.456,slow_hot,fast_cold,extracted
   "start-up, 1 us supply ramp to 1% of the settled current",us,1.075,1.17,1.286,fast_cold,slow_hot,extracted
   phase margin of the bias_base loop,deg,54.6,76.93,84.44,fast_cold,slow_hot,extracted
   phase margin of the bias_cascode loop,deg,100.9,103.6,107.8,fast_cold,slow_hot,extracted
   "greatest sg13_lv |Vgs|, |Vgd| or |Vds| at the operating point",V,0.8266,0.9024,1.108,fast_hot,slow_cold,extracted
   supply current with en low (mode 2),uA,1.081,1.726,2.779,slow_cold,fast_hot,extracted
   "iref pin with en low, reference flowing",V,0.0714,0.1095,0.1628,fast_cold,slow_hot,extracted
   on time from en's rising edge,us,0.4851,0.5959,0.8208,fast_hot,slow_cold,extracted
   greatest Ic(Q1) through turn-on,mA,4.757,5.419,6.476,slow_hot,fast_cold,extracted
   off time from en's falling edge,us,0.01663,0.0233,0.03169,fast_cold,slow_hot,extracted
   greatest Vce from en's falling edge on,V,1.301,1.313,1.412,slow_hot,fast_hot,extracted
   "greatest sg13_lv |Vgs|, |Vgd| or |Vds| from en's falling edge on",V,1.081,1.136,1.224,slow_hot,slow_cold,extracted

.. end generated: characteristics

The balun's phase error with mismatch is read on 30 fixed-seed samples at tt
(extracted, ``make datasheet-plots`` of 2026-12-22 05:35 UTC, the tt run): 0.22 to 2.97 deg,
the specification's limit being 5 deg; mean plus three sigma is 3.45 deg. The
amplitude imbalance of the same samples spans 0.01 to 0.38 dB.

The supply power's limit, 27 mW, binds at tt only: the table's greatest, 27.84 mW,
is fast_cold's (2.1 V, fast devices, -40 C).

6. Power-down (mode 2)
======================

en low switches the IP off. In each bias generator an hv NMOS inverts en to a
shutdown line that reaches vcc; the line closes the block's PMOS header at once
and pulls its rail, the iref pin, vb1, Qref's base and the tail reference itail to
ground. bias_cascode opens its vcas and vbb chain at both ends and holds vcas and
vbb at 0.72 vcc from a 2 uA rhigh divider, so that every npn13G2 of the core shares
the supply with the one below it and none sees more than its rating. Each loop's
compensation node has a stated off state: bias_base's amplifier output is tied to
its rail, and bias_cascode's g2 hangs on its rail through its load and Cc. On en's
rising edge the headers open over about 0.3 us behind the reference current, Q1
conducts before vcas leaves the hold, and the tail follows the chain; this order
holds with the standby bench's 50 ps edges on en. Nothing is added to the RF path.

The standby bench (benches/standby.sp) powers the IP up with en high, drives en
low at 15 us and high again at 25 us, from vlo through 1 kohm with 50 ps edges,
with the reference current flowing throughout, and reads from the transient:

* the supply current with en low, and the iref pin's voltage then;
* the on time, from en's rising edge until the supply current stays within 1% of
  its final value and vb1, vcas and vbb within 2 mV of theirs, and the greatest
  Ic(Q1) during turn-on;
* the off time, from en's falling edge until the supply current stays under 1% of
  its on value;
* the greatest Vce of every npn13G2 and the greatest |Vgs|, |Vgd| or |Vds| of every
  sg13_lv device from en's falling edge on.

Section 5's table gives these at the five corners (extracted, the run named
there). The supply current with en low is 1.08 to 2.78 uA, the on time 0.49 to
0.82 us, the off time 0.017 to 0.032 us; through both edges, driven with the
bench's 50 ps edges (section 11.3), no npn13G2 exceeds 1.41 V (fast_hot) and no
sg13_lv device 1.22 V (slow_cold). The reference current keeps flowing into iref
while en is low and is sunk to ground there, with the pin at 0.16 V or less; an
array that must save those 100 uA gates its reference source as well.

7. Bias over mismatch
=====================

Q1's current is set by a loop that holds Qref, one npn13G2 at Q1's current
density, at a copy of the reference current, and by a base-current mirror that
gives Q1 eight times Qref's base current. The kit draws no gain mismatch, so Q1
copies Qref whatever the area of either; the reference is an NMOS mirror of four
diode and four copy units, 5 by 4 um each and each its own instance, drawn as a
common centroid with dummies. Over 30 fixed-seed mismatch samples at tt Ic(Q1)
spreads with a sigma of 2.35% of its mean (the row q1_current_spread, at most 5%;
CI run, extracted). Rerun with one group drawn at a time (``make q1-spread`` of
2026-12-22, extracted), Q1 gives 1.68%, Qref 1.46%, the base-current mirror 0.68%,
bias_base's resistors 0.43% and the reference diodes and copies 0.21% and 0.22%.

On 300 fixed-seed samples at slow_cold and 300 at slow_hot (``make yield`` of
2026-12-22, extracted; records/yield.md) no sample stalls, that is no Ic(Q1)
outside 3 to 7.5 mA and no loop output within 50 mV of a rail, and none leaves
4.25 to 5.75 mA: Ic(Q1) spans 4.52 to 5.10 mA at slow_cold and 4.48 to 5.06 mA at
slow_hot. The sample count bounds the stall rate, it does not prove it zero: with
none in 600, the rate lies under 0.5% at 95% confidence.

8. The PSNIM capacitor
======================

Cex, a 3 um cap_cmim from Q1's base to its emitter, adds to Q1's base-emitter
capacitance and so lets the input match the source and the noise optimum together
at Q1's designed current. The next table gives the noise figure and S11 at tt with
Cex and with Cex removed from the extracted core, at the same current (``make
psnim``, doc/psnim.py, run of 2026-12-22 05:42 UTC; extracted). Lb, Le and the
bias stay as designed with Cex, so the right-hand column is the same circuit with its
capacitor left out, not a circuit matched without it.

.. csv-table::
   :header-rows: 1
   :widths: 40 6 10 10 10

   figure, unit, with Cex, without Cex, difference
   noise figure worst over 27.5 to 32.5 GHz, dB, 2.221, 2.223, +0.002
   noise figure at 30 GHz, dB, 2.145, 2.182, +0.037
   S11 worst over 27.5 to 32.5 GHz, dB, -13.931, -11.149, +2.782
   S11 at 30 GHz, dB, -18.139, -15.325, +2.814
   Ic(Q1) settled (power bench), mA, 4.952, 4.952, +0.000
   supply power settled (power bench), mW, 24.104, 24.104, +0.000

On the extracted circuit Cex buys 2.8 dB of S11 at the same noise figure (0.04 dB
at 30 GHz): it is the input match that the capacitor sets at this current.

.. image:: plots/psnim.png
   :alt: noise figure and S11 at tt with and without Cex

9. Behavioural model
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
* a 30 GHz single-tone transient at seven levels from -40 to -16 dBm gives the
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

Generated by doc/tables.py from ``signoff sim -j 6 signoff/enakora.toml ac noise stability function power standby loops twotone model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/signoff/datasheet.all`` of 2026-12-22 05:30 UTC (commit 3b55d27-dirty). signoff sim exited 1: it judges every row at every corner it runs, including supply_power, which binds at tt only.

.. csv-table::
   :header-rows: 1
   :widths: 40 6 9 9 9 9 9

   figure,unit,tt,slow_cold,slow_hot,fast_cold,fast_hot
   "gain at 30 GHz, switching LO: circuit",dB,23.37,24.16,22.02,24.67,23.19
   "gain at 30 GHz, switching LO: model",dB,23.42,24.24,22.1,24.7,23.21
   "gain at 30 GHz, static LO: circuit",dB,22.18,23.09,21.24,23.16,22.14
   "gain at 30 GHz, static LO: model",dB,22.22,23.15,21.31,23.18,22.17
   noise figure at 30 GHz: circuit,dB,2.145,1.918,3.154,1.329,2.252
   noise figure at 30 GHz: model,dB,2.143,1.916,3.149,1.329,2.251
   S11 over the band: circuit,dB,-13.93,-14.15,-12.13,-11.86,-12.52
   S11 over the band: model,dB,-14.31,-14.59,-11.74,-11.95,-12.78
   imbalance over the band: circuit,dB,0.1908,0.2436,0.1701,0.183,0.1799
   imbalance over the band: model,dB,0.2632,0.3653,0.3024,0.2118,0.2183
   phase error over the band: circuit,deg,0.9716,1.533,0.4378,0.9394,0.9781
   phase error over the band: model,deg,1.398,2.513,1.015,1.178,1.193
   "IIP3: model, two tones",dBm,-4.509,-8.936,1.135,-6.116,-6.46
   "IIP3: circuit, cubic of the compression run",dBm,-4.118,-8.968,1.388,-6.055,-6.37
   "IIP3: circuit, -41 dBm two tones",dBm,-4.837,-8.864,-1.854,-6.441,-6.263
   "cubic fit residual, greatest",dB,0.0008353,0.001701,0.000821,0.0008114,0.0006178
   "cubic fit residual, greatest",deg,0.003164,0.004138,0.002632,0.005165,0.001653
   LNA gain fit error over the band,dB,0.01287,0.006751,0.0452,0.0211,0.02588
   Zin fit: S11 error over the band,dB,0.803,0.6127,0.5388,0.4808,1.34
   Zout fit error over the band,%,2.545,3.805,3.571,1.652,1.651
   "Zout fit error, 1 to 100 GHz",%,19.92,24.7,22.57,16.13,15.56
   "cross admittance outp to outn, of Y11",%,23.61,25.79,24.57,22.07,21.49

.. end generated: model check

The model's parameters at each corner are those of the next table.

.. generated: model parameters

Generated by doc/tables.py from ``signoff sim -j 6 signoff/enakora.toml ac noise stability function power standby loops twotone model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/signoff/datasheet.all`` of 2026-12-22 05:30 UTC (commit 3b55d27-dirty). signoff sim exited 1: it judges every row at every corner it runs, including supply_power, which binds at tt only.

.. csv-table::
   :header-rows: 1
   :widths: 8 8 30 9 9 9 9 9

   parameter,unit,meaning,tt,slow_cold,slow_hot,fast_cold,fast_hot
   rin,ohm,input series resistance,39.462,37.993,34.135,48.606,40.844
   lin,H,input series inductance,3.1484e-10,3.1894e-10,3.4078e-10,2.7154e-10,3.0719e-10
   cin,F,input series capacitance,8.4758e-14,8.7057e-14,9.0412e-14,7.9677e-14,8.0014e-14
   en,V/sqrt(Hz),input-referred noise voltage at the port,3.0771e-10,2.8241e-10,3.7012e-10,2.6564e-10,3.2673e-10
   fp,Hz,pole of the lag basis of both gains,3e+10,3e+10,3e+10,3e+10,3e+10
   g0,1,"LNA gain, lag term 0",46.556,75.541,123.46,-19.02,8.8033
   g1,1,"LNA gain, lag term 1",-342.27,-503.76,-692.44,39.735,-138.29
   g2,1,"LNA gain, lag term 2",1065.7,1485.9,1830.2,49.84,547.56
   g3,1,"LNA gain, lag term 3",-1830.3,-2430.3,-2679.7,-353.07,-1111.8
   g4,1,"LNA gain, lag term 4",1681,2150.5,2151.6,506.08,1137
   g5,1,"LNA gain, lag term 5",-693.77,-853.08,-742.4,-277.4,-519.58
   k3r,1/V^2,"third-order coefficient at c2, in phase",0.16828,1.349,0.19172,0.07826,-0.37663
   k3i,1/V^2,"third-order coefficient at c2, in quadrature at f0",0.49726,-0.50816,0.05915,0.60079,0.86844
   f0,Hz,centre frequency of the quadrature term and of the phase error,3e+10,3e+10,3e+10,3e+10,3e+10
   b0,S,"balun transconductance, lag term 0",0.0034018,0.0040652,0.0040899,0.0031634,0.0028357
   b1,S,"balun transconductance, lag term 1",-0.02155,-0.023223,-0.022791,-0.022239,-0.020151
   b2,S,"balun transconductance, lag term 2",-0.00097733,0.0012476,0.0028094,-0.00097182,-0.0031467
   b3,S,"balun transconductance, lag term 3",-0.003179,-0.0042442,-0.002168,-0.0076049,-0.0020821
   imb_db,dB,n output's current below p's at f0,0.26695,0.34863,0.31568,0.22123,0.24141
   phase_deg,deg,n output's lag from antiphase at f0,1.1019,0.79878,2.2891,0.73265,0.96646
   co_p,F,p output: series coupling capacitance,6.2588e-13,6.8981e-13,6.88e-13,5.6432e-13,5.6252e-13
   gt_p,S,p output: shunt conductance,0,0,0,0,0
   ct_p,F,p output: shunt capacitance,3.1579e-14,3.085e-14,3.0384e-14,3.1163e-14,3.1319e-14
   rt_p,ohm,p output: resistance of the shunt R-L branch,153.55,160.27,165.73,140.05,143.65
   lt_p,H,p output: inductance of the shunt R-L branch,1.466e-10,3.8802e-11,2.1537e-11,2.1964e-10,2.1549e-10
   co_n,F,n output: series coupling capacitance,6.0464e-13,6.6289e-13,6.6292e-13,5.4631e-13,5.4605e-13
   gt_n,S,n output: shunt conductance,0,0,0,0,0
   ct_n,F,n output: shunt capacitance,2.9458e-14,3.0143e-14,3.024e-14,2.864e-14,2.8861e-14
   rt_n,ohm,n output: resistance of the shunt R-L branch,160.42,174.71,177.55,143.84,145.99
   lt_n,H,n output: inductance of the shunt R-L branch,4.0361e-10,3.9303e-10,3.8398e-10,4.162e-10,4.1013e-10
   y21_0,S,"current into outn per volt at outp, lag term 0",0.0010519,0.0016654,0.001698,0.00062181,0.00059274
   y21_1,S,"current into outn per volt at outp, lag term 1",-0.0098296,-0.012827,-0.012522,-0.0076432,-0.0074688
   y21_2,S,"current into outn per volt at outp, lag term 2",0.017286,0.022052,0.021454,0.013569,0.013483
   y21_3,S,"current into outn per volt at outp, lag term 3",-0.010337,-0.013109,-0.012792,-0.0080147,-0.0081022
   y12_0,S,"current into outp per volt at outn, lag term 0",-0.00013489,-0.00014791,-0.0001451,-0.00010864,-0.00012478
   y12_1,S,"current into outp per volt at outn, lag term 1",-0.00011653,-0.00011384,-0.00019174,-8.0615e-05,-0.00010345
   y12_2,S,"current into outp per volt at outn, lag term 2",0.00014883,0.00015502,0.00030469,3.9873e-05,0.00011745
   y12_3,S,"current into outp per volt at outn, lag term 3",-1.4344e-05,-1.1442e-05,-6.0384e-05,3.4823e-06,-4.7212e-06

.. end generated: model parameters

10. Curves
==========

Each curve comes from bench output, made by the generator that its caption names.

.. image:: plots/gain.png
   :alt: differential voltage gain against frequency at the five corners

Voltage gain (static LO) against frequency at the five corners; extracted,
``make datasheet-plots`` (doc/plots/plots.py) of 2026-12-22.

.. image:: plots/nf.png
   :alt: noise figure against frequency at the five corners

Noise figure (.noise, static LO) at the five corners; extracted, same run.

.. image:: plots/s11.png
   :alt: S11 against frequency at the five corners

S11 at the five corners; extracted, same run.

.. image:: plots/balun.png
   :alt: phase error and imbalance against frequency with the mismatch spread

Balun phase error and amplitude imbalance at tt, nominal and the 30 fixed-seed
mismatch samples; extracted, same run.

.. image:: plots/stability.png
   :alt: Rollett k and mu from 1 to 60 GHz at the five corners

Rollett k and mu of the mixed-mode differential two-port from 1 to 60 GHz at the
five corners; extracted, same run.

.. image:: plots/twotone_spectrum.png
   :alt: two-tone output spectrum, extracted circuit against the model

Two-tone output spectrum at tt, tones at 29.5 and 30.5 GHz of -41 and -35 dBm: the
extracted circuit into the quad with a static LO against the model
(records/twotone_plot.py, from ``make twotone-record`` of 2026-12-22 05:44 UTC; the
record is records/twotone_record.md). The transistors' intercept there is -5.14 dBm
against the model's -4.51 dBm.

.. image:: fe_core_layout.png
   :alt: layout of fe_core

The drawn core, fe_core: 118.8 by 77.8 um, 9243 um2 (``make layout-png``,
layout/layout_png.py).

.. image:: bias_base_layout.png
   :alt: layout of bias_base_loop

bias_base_loop: 129.4 by 162.7 um, 21053 um2, 74 devices in its extraction
(``make layout-png``). The capacitors of the loop's dominant pole lie on top; the
base-current mirror, the NMOS reference row (dummy, ABBAABBA, dummy), the rail
and header capacitors, and the rhigh resistors lie below, with the loop, its
interdigitated pair, the enable logic and the header to the east.

.. image:: bias_cascode_layout.png
   :alt: layout of bias_cascode_loop

bias_cascode_loop: 115.4 by 115.4 um, 13317 um2, 78 devices in its extraction
(``make layout-png``). The sense resistor lies beside the reference resistor, and
the followers and the amplifier pair are interdigitated ABBA.

Both bias blocks are signed off on their own (``signoff run signoff/bias_base.toml``
and ``signoff/bias_cascode.toml`` in CI: DRC clean, LVS matched, each block's own
row met at every corner), and the kit's antenna deck finds no violation on either
(``make antenna`` of 2026-12-22). Their wires were drawn to the DRC rules; their
current densities against the kit's electromigration limits were not checked.

11. Application notes
=====================

11.1 Reference current
----------------------

iref takes 100 uA, sourced into the pin. The benches feed it from a source of
100 kohm in parallel with 1 pF. bias_base mirrors it in an NMOS mirror onto the
drops that hold Qref, at Q1's current density, at one eighth of Q1's current, and
feeds Q1's base eight times Qref's base current, so Q1's current follows iref;
bias_cascode takes a unit current from bias_base and sets vcas, vbb and the tail's
reference current with an NMOS loop. Section 5 gives Q1's collector current at each
corner, the phase margins of both loops opened inside the whole circuit, and the
start-up time from a 1 us supply ramp; section 7 its spread over mismatch. Only 100 uA has been simulated: the figures at any other reference current are
not characterised. Route iref as a quiet DC line.

11.2 LO drive
-------------

The quad is the IP's load, and the figures above hold with it as the benches drive
it: a 29 GHz LO swinging 0 to vlo with 4 ps edges, complementary on the two gate
pairs, through 50 ohm, with vlo 1.08 to 1.32 V. The quad's channel sits at 0 V
through its IF loads, so an on switch has Vgs = vlo. The small-signal rows hold the
LO static (one pair on); with the LO switching, the 30 GHz gain is higher than the
static-LO AC gain (section 5 gives both), because the switching quad presents a
different load to the balun. A weaker LO or slower edges raise the switches'
resistance and were not simulated.

11.3 Enable
-----------

en is a 1.2 V CMOS input, high = on; it drives the gates of one hv NMOS in each
bias generator and draws no DC current. The benches drive it from vlo through
1 kohm, with 50 ps edges in the standby bench. Drive en from a logic gate with fast
edges, never from a slow ramp or an RC-filtered line, and never hold it between its
levels: bias_cascode switches on at a lower en than bias_base, so on a slow ramp
the cascode chain comes up while Q1 is still off, and Q1's Vce was seen past 1.5 V
at fast_hot in ramp runs that are not among the project's benches. Allow 1 us from
en's rising edge before the channel receives (section 6 gives 0.82 us at most), and
0.05 us from its falling edge before the array counts the channel off. An en left
open is not characterised: tie it.

11.4 Supply decoupling
----------------------

The benches drive vcc from an ideal source. Inside the IP, vcas and vbb are
decoupled by 3.8 pF cap_cmim each in bias_cascode, vcas again by a 30 um cap_cmim in
the core, Q4's base by 1.35 pF, and the bias loops' dominant poles are on-chip
cap_cmim. The coils Lc, LLp
and LLn return the LNA's and balun's RF currents to vcc, so vcc must be a low
impedance at 30 GHz where they join it: place on-chip MIM decoupling at the coils'
supply ends, and keep the core's ground, estimated at 15 pH in the benches, as short.
A real supply network's impedance was not simulated.

12. Runs behind the figures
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
