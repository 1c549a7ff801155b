Enakora design review
=====================

The plan was read against the specification before any circuit existed, by
reviewers who had no part in it, each working concrete cases through it. The table
holds each fault that was shown with a failing case, with its severity, the fix, and
the test or run that covers it. R1 to R9 come from the first reading; S1 and S2 from
a second one, taken along with the first circuit; T1 to T5 from a third, before the
core was drawn and the model built; U1 to U5 from a fourth, before the power-down
mode and the drawn bias blocks; V1 after the power-down mode was built. Every row
but U4 and V1 is closed by the test or run named in its last column; U4 belongs to
the capacitive mixer, which is not built yet and stands in signoff/pending, and V1
is a condition of use that the datasheet states, with no test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the quad's channel at vlo/2, an on switch sees vlo/2 (0.54 V at
       slow_cold) against a threshold near 0.5 V, and at the LO crossings all four
       switches are off.
     - High
     - Channel held at 0 V by the IF loads, gates at 0 or vlo; the function and
       two-tone benches also run a switching LO.
     - power (vgs_on_v, ron_ohm), function, twotone
   * - R2
     - The Vce allowance counted the collector swing only; the emitter's antiphase
       swing takes Q3 to 1.52 to 1.6 V at fast_cold, and the envelope peaks 1 ns in.
     - High
     - Budget each device as DC plus collector and emitter swing; Q3/Q4 at most
       1.05 V DC and Q2 at most 1.2 V; a 2.5 ns run with both LO states.
     - twotone (vce_two_tone, each device's peak)
   * - R3
     - A rhigh base feed with no matching drop on the reference side moves Q1 from
       about 3.3 mA (slow) to 8 mA (fast_cold).
     - High
     - rppd Rfeed, with an rppd ballast N x Rfeed of the same width on Qref, fed
       from the same node. Since U3, a base-current mirror feeds Q1's base at
       eight times Qref's, so no feed drop has to be matched.
     - power (q1_current row); planted fault sense_sheet (the earlier
       ballast_mismatch went with the ballast)
   * - R4
     - Q3's base tied to the decoupled vbb shorts the LNA output; fed alone, Q3
       takes 10 mV less than Q4, which splits the pair 5 to 8%.
     - Medium
     - Equal rppd feeds of at least 2 kohm from vbb to both bases, Q4's ahead of
       its cap_cmim.
     - power (q3_q4_split_pct), ac (imbalance_db)
   * - R5
     - Only about 91 uA of the reference reaches the pin through its 100 kohm source
       resistance, so every current runs 9% low.
     - Medium
     - Mirror ratios set for the delivered current.
     - power (iref_delivered_ua)
   * - R6
     - A device spanning vcas or vbb to ground sees 1.58 to 1.72 V, and the Vce rule
       named only the signal devices.
     - High
     - Every bias npn13G2 at most 1.25 V DC, none spanning vcas or vbb to ground.
     - power (vce_operating over every npn13G2, npn_count), tests/test_devices.py
   * - R7
     - k and mu stay finite with a right-half-plane pole, the differential two-port
       hides the common mode, and no return has inductance.
     - High
     - 15 pH from the core's ground to ground; common-mode k and mu; a kick
       transient with the quad attached; bias-loop margins.
     - stability (stability_k, stability_mu, stability_kick), loops
       (bias_loop_base_margin, bias_loop_cascode_margin, each loop opened inside
       the whole circuit)
   * - R8
     - A balun holding +5 dBm IIP3 with resistive degeneration adds 0.8 to 1 dB
       behind 12 dB of LNA gain.
     - Medium
     - 15 dB of LNA gain into Q3's base; coil degeneration in the balun. The pair
       began at Nx=8 and is Nx=4 since the mismatch work (T2), which raised the
       balun's share; the noise row keeps its margin.
     - noise (each block's share)
   * - R9
     - A fixed Q1 Vce of 0.8 V gives Q2 1.27 V at 2.1 V and leaves 0.15 V of
       generator headroom at slow_cold.
     - Medium
     - vcas follows both supply and Vbe; Q1's base-collector at most 0.2 V forward
       at slow_cold; Q2 at most 1.2 V at the fast corners.
     - power (vbc_q1_v, vce_q2_v)
   * - S1
     - With coil degeneration, the balun's third-order current is turned about 73
       degrees from the linear one; a fit of single-tone compression sees only
       cos 73 = 0.3 of it and puts IIP3 about 5 dB high, so a balun-limited
       circuit at -21 dBm reads -16 dBm and passes the -18 dBm row.
     - High
     - The model's third-order coefficient is fitted complex, from amplitude and
       phase of the 30 GHz compression run, and its IM3 follows the full
       magnitude.
     - tests/test_tones.py (complex fit, and the 5.3 dB error of a magnitude-only
       fit); tests/test_model_fit.py (k3 back from a simulated model within 0.1 %
       and 0.05 deg); the model bench's iip3 row at every corner
   * - S2
     - The one configuration is of kind models, so after the core is drawn every
       extracted row would still be judged on the schematic; 15 fF at the balun's
       tail or a failed LVS would leave every row green.
     - High
     - signoff/core.toml, of kind analog, signs fe_core's DRC, LVS and extraction
       with the noise figure on the extracted core. In signoff/enakora.toml fe_core
       has its layout key, so every row there runs on the extraction.
     - core_extracted (the noise bench finds Magic's extraction in the netlist that
       ran, at every corner); the planted layout fault q4_emitter_strap, caught by
       LVS
   * - T1
     - Block gains read inside one flat core multiply back to that run's own gain,
       so a model fitted to them agrees with the circuit by construction; and the
       static-LO AC gain sits 0.7 to 1.5 dB below the switching-LO transient gain.
     - High
     - The model carries each output's impedance and the two cross admittances
       between the outputs, and drives the real quad; the agreement row compares
       switching-LO transient gains of model and extracted circuit at a level no
       fit uses. Degeneration coils ten times small were tried as the model fault
       and left the intercept above -18 dBm at every corner tried (Enakora design
       failures, section 8), so the planted model fault is the tail's sense
       resistor drawn at a quarter of its width.
     - model_gain_agreement at every corner; the planted fault tail_sense_width,
       which the iip3 row catches
   * - T2
     - Each femtofarad at the balun's tail adds 0.1 to 0.2 deg of phase error, and
       the tail had no capacitance budget although it runs out to both coils.
     - High
     - Q5 at the core's edge beside the tail pin, a 6 fF budget for the tail's
       extracted wiring, carried as the schematic's wire load through the mismatch
       work.
     - tail_wire (extracted wiring on the tail, at most 6 fF), phase_error_3sigma at
       tt and its slow_hot stretch twin
   * - T3
     - Both bias loops close inside the IP, so their margins could only be taken on
       stand-in loads, or through a second copy of the IP.
     - Medium
     - enakora closes enakora_body, which brings each loop's break out as two
       ports; the loops bench opens one at a time inside the whole circuit.
     - loops (bias_loop_base_margin, bias_loop_cascode_margin)
   * - T4
     - A flat extraction renumbers every rppd and cap_cmim and renames inner nets,
       so probes by path and a noise map by instance name break, and a map that
       gave all of the core to one block would hide R8.
     - High
     - The posts read the netlist that ran: each listed npn13G2 is found by its
       path with '.' or '_' as separator, and each noise generator in the core goes
       to the LNA or the balun by the nets it touches.
     - tests/test_netlist.py and tests/test_devices.py (a missing or unlisted device
       fails, a block with no noise fails); the noise and power benches on the
       extraction
   * - T5
     - The intercept was taken at -25 dBm per tone, where IM3 rises with a slope
       near 5.5 and the fundamental is compressed, so it quoted a large-signal
       figure as the margin for the model row.
     - Medium
     - The intercept comes from -41 and -38 dBm runs whose IM3 slope must lie
       within 3 plus or minus 0.2; the -25 dBm run stays for the Vce stress; the
       model's compression fit uses only levels where the cubic holds.
     - twotone_iip3 with its slope check; the model bench's cubic residual (at most
       0.1 dB and 1 deg on the four levels from -40 to -29 dBm, or it fails)
   * - U1
     - Switched off by opening the vcas/vbb chain, vcas and vbb float toward the
       2.1 V supply, Q1's collector follows vcas with its base low, and Q1, Q2, Q3
       or Q4 takes 1.8 to 2 V against BVCEO of 1.4 V; nodes left with no DC path
       are set by gmin, so a check there reads noise.
     - High
     - A 2 uA rhigh divider holds vcas and vbb at 0.72 vcc while off; the chain
       opens below vbb through an hv NMOS, and its headers follow bias_base's so
       that Q1 conducts before vcas rises; itail and the reference nodes are held
       low; every switch at a node that reaches vcc is sg13_hv.
     - standby (standby_vce: the greatest Vce of every npn13G2 off and through
       both edges, every corner); planted fault chain_switch_early
   * - U2
     - From a compensation node parked low, the bias_base loop's RC charge alone
       takes 1.1 us at tt and 2.2 us at slow_hot; cutting Cc loses the margin, and
       parking it at vcc runs Q1 near 20 mA.
     - High
     - Each loop's compensation node has a stated off state: bias_base's output
       and rail are pulled to ground, its output tied to its rail, and Cc split
       between rail and ground; vb1 carries only 0.2 pF, which the base-current
       mirror charges in about 0.1 us; bias_cascode's g2 hangs on its rail
       through rg4 and Cc and rises with it.
     - standby (on_time, on_peak_q1_current, off_time at every corner); loops
       (both margins)
   * - U3
     - Requiring every one of 30 samples inside the Ic(Q1) window was not
       reachable: Qb's single draw moved Ic(Q1) one for one and the loop could not
       follow Q1's own draw, together about 16% sigma.
     - High
     - The row is sigma over mean at most 5%. Q1's base is fed by a base-current
       mirror eight times Qref's, the reference is an NMOS mirror of four diode and
       four copy units, each its own instance, and Qref is one npn13G2 at Q1's
       current density.
     - q1_current_spread (30 samples at tt); `make q1-spread` prints each group's
       share; `make yield` counts stalls in 600 samples
   * - U4
     - The mixer's intercept budget contradicted the chain's: a +20 dBm mixer
       leaves the cascade 1.3 dB under the front end against the 1 dB budget, and a
       varactor whose well loads the centre tap loses the fourth-order
       cancellation.
     - High
     - The capacitive mixer's own IIP3 at least +24 dBm at its RF pair, referred to
       100 ohm differential; the varactor chosen by its tap load as well as by n.
     - Open: the capacitive mixer is not built (signoff/pending,
       capacitive_mixer)
   * - U5
     - No rule held the sg13_lv devices to their rating, and power-down switches
       at nodes that reach vcc would see up to 2.1 V.
     - High
     - Every sg13_lv |Vgs|, |Vgd| and |Vds| at most 1.32 V in every mode; switches
       at nodes that reach vcc are sg13_hv.
     - lv_rating_on (power bench) and lv_rating_standby (standby bench), every
       corner
   * - V1
     - On a slow en ramp bias_cascode switches on before bias_base; Q1, still
       off, saw Vce past 1.5 V at fast_hot (a ramp run, not a bench).
     - Medium
     - The datasheet requires logic edges on en.
     - None: the standby bench drives 50 ps edges only
