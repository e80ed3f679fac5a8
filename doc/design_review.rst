Design review
=============

The plan was reviewed before design by working concrete cases through it at the worst corner. Each finding below that held is kept with its fix and the bench or run that covers it. Severity is serious where a locked limit would be missed, moderate where the macro would misbehave in a mode change, and minor where a budget was incomplete.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down at ff, 1.26 V, 85 C with CLK running: nine clocked sequencer flops and the clock gate draw about 1.1 uA, and the total reaches 2.3 to 2.4 uA against 2 uA.
     - serious
     - Only the two synchroniser flops are clocked in power-down; the counter and state flops sit behind an sg13g2_lgcp_1 opened by the synchronised release. The bench clock driver has its own supply.
     - wakeup bench, figure pd_ua at ff_1v26_85c (row power_down_current), with the clock running.
   * - 2
     - ss, 1.14 V, -40 C, a loaded -FS to +FS hold: the summing node steps by about 0.29 V in 0.4 ns when S3 closes, and the DTMOS input Vsg peaks at 0.47 to 0.48 V.
     - serious
     - S3 has its own weak ph2 buffer and turns on over at least 2 ns; the PMOS inputs run in weak inversion with Vsg at most 0.37 V at their bias current, keeping 30 mV for the kick.
     - dtmos bench, figure vsg_max_v over the wake-up with its CMFB-reset cycle and the loaded -FS to +FS steps, every corner.
   * - 3
     - ss, 1.14 V, -40 C, an input beyond full scale: the output heads for the rail, the fold node rises towards VDD and the DTMOS cascode Vsg reaches 0.50 to 0.56 V.
     - serious
     - A clamp keeps each PMOS fold node from forward-biasing the cascode once the output leaves the full-scale range (see case 12 for how it is controlled).
     - dtmos bench, holds 20% beyond full scale and with the input at the rails in both polarities, followed by in-range holds that show recovery, every corner. The cascodes stay at 0.429 V at ss_1v14_m40c; the row still misses there on the inputs (case 10).
   * - 4
     - ff, 85 C: a strong-inversion constant-gm reference raises its current about 1.8 times, two stacked devices need about 0.4 V, and the cascodes leave saturation at full scale.
     - serious
     - The reference devices run in moderate or weak inversion, and Vdsat is budgeted at 0.15 V at ff, 85 C, 1.14 V.
     - function bench, figure inl_lsb at every corner (row function_corners); the ff, 85 C, 1.14 V crossing is a run outside CI.
   * - 5
     - A release just after a rising CLK edge at ss, -40 C: the synchroniser latency and the first hold were missing from the wake-up timeline, which gives 1.94 to 2.18 us against 2 us.
     - serious
     - The bias starts at release, the counts overlap the synchroniser, READY rises at the start of the first settled hold, and the timeline is budgeted edge by edge.
     - wakeup bench, figure wake_ns, worst of four release phases, every corner.
   * - 6
     - PD entry: a disabled sg13g2_lgcp_1 gives a low gated clock, so the phases rest in hold, S1, S2 and S4 open and the DTMOS gates float.
     - moderate
     - The clock gate acts on the inverted clock, so a disabled clock rests in ph1.
     - wakeup bench, figures pd_sum_mv and pd_out_mv (summing nodes against VCMI and outputs against VCMO in power-down, 50 mV allowed).
   * - 7
     - VDD ramps with PD low: the flops power up in any state, READY can be high, and an unused state code can hold the sequencer.
     - moderate
     - PD must be high while VDD ramps (port table); fixed state encoding with every unused code going to OFF; every flop is reset by PD.
     - logic bench, starts from 3'b010, 3'b100 and 3'b101 with PD low, each forced before the clock gate opens and during BIAS (row logic_bench); the reset test in Icarus on the RTL and on the gate netlist (row logic_reset).
   * - 8
     - ss, -40 C, -FS to +FS with the ADC capacitor holding the previous sample: slewing takes about 28 ns, not 10 ns.
     - moderate
     - Budget redone with the full step and C_eff of about 1.75 pF, 48 ns at ss against 80 ns.
     - settle bench, figure settle_ns, with the load holding -FS, every corner.
   * - 9
     - The fold devices carry about as much gm as the inputs, so OTA noise is about 120 uV and not 70 uV, and their mismatch weighs as much as the inputs'.
     - minor
     - Noise comes from .noise with every device; fold sources and sinks are at least 20 um2 each.
     - offset bench, figure offset_mv over 30 mismatch samples (row offset_sigma); model bench, ota_noise_estimate_uv_g1, _g2 and _g4 from .noise of the amplifier in hold at each gain with every device, every corner.
   * - 10
     - The over-range run 20% beyond full scale never drives an output into the rail at any corner, so a missing fold-node clamp still passes the DTMOS row.
     - serious
     - The dtmos bench also holds the input at the rails in both polarities, and vsg_max_v includes those holds; body_pct is taken from the in-range holds.
     - dtmos bench, every corner. The rail holds showed a new fault, the kick of case 14.
   * - 11
     - A wake-up where READY rises for a hold that is still wrong, with the next hold right, passes the wake-up row although the ADC took a bad sample; and the release just before a rising edge, which leaves the bias least time, was not run.
     - serious
     - The wakeup bench fails unless every hold with READY high, the first included, is within 0.1% of the final value 80 ns after ph2 starts, and a fourth release falls just before a rising edge.
     - wakeup bench, every corner.
   * - 12
     - A fold-node clamp set at VBPC + 0.40 V conducts in normal operation at ss, -40 C, where the fold node sits up to 0.37 V above VBPC, taking most of the cascode's gain and half the sourcing slew current.
     - serious
     - Each clamp is a DTMOS PMOS from its output to VSS with its gate on VBPC, so the output controls it. A scratch run took 0.6 nA at ss, 9 nA at tt and 41 nA at ff at full scale, and the whole fold-source current with the OTA inputs at the rails.
     - ota_ac bench (gain_edge_db, the gain with the outputs at VCMO +/- 0.25 V), settle bench (slewing), and the dtmos bench rail holds. The DTMOS clamps then failed the body-current row; case 13 replaces them.

Repairs and their review
------------------------

Cases 13 to 15 come from the first circuit's own figures. The repaired sampling network and OTA were then given to a separate review that saw only the specification, the architecture and the changed cells; it came after the cells were drawn and run on the schematic, not before. That review worked its cases with its own ngspice runs on the schematic cells with ideal bias voltages, and its figures below are from those runs. Cases 16 to 22 are its findings. Case 23 is the matching of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Every in-range hold, every corner: the DTMOS over-range clamps are off, and their junction leakage of about 0.35 pA against a drain current of about 0.1 fA gives a body share of 2.1e5 % at tt.
     - serious
     - The clamp is no longer DTMOS: a plain PMOS sensor with its source and n-well on the output and its gate on VBPC drives an NMOS shunt from the output to VSS, with an NMOS load of about 0.25 uA on the sense node.
     - dtmos bench, every corner: body_pct, inrange_clamp_na (the clamps' current at the end of each in-range hold) and overrange_cascode_vsg_v (the cascodes over the 20% over-range and rail holds).
   * - 14
     - ss, 1.14 V, -40 C, the sample phase after a hold with the input at a rail: S2 swings the bottom plate by the whole supply within a nanosecond, S1 cannot hold the summing node, and the DTMOS input reaches 0.486 V.
     - serious
     - S2 is driven by a sample buffer whose weak devices (l = 1u) ramp it on over about 6 ns at ss, -40 C, so S1, closed by the fast ph1e edge, holds the summing node; S1 is also twice as wide (case 19). S1 still opens before S2.
     - dtmos bench, vsg_max_v at every corner and at the crossings; settle and function benches for the sampling instant.
   * - 15
     - The stability bench closed the loop through a bare cap_cmim, without S3's on-resistance or the switch junctions on the summing nodes.
     - moderate
     - The loop is broken between the real sampling cell, frozen in hold, and the OTA inputs, crossed as in the sampler.
     - stability bench, pm_deg at every corner and at the crossings.
   * - 16
     - ss, -40 C, input at the rails: the sense node of about 22 fF is charged by 0.4 to 3 uA, so the shunt takes over after about 7 ns and the fold node's source-gate voltage peaks at 0.444 V in the review's run (0.406 V static). The review also read the specification's 20% over-range case alone and found that it never trips the clamp.
     - moderate
     - The dtmos bench already holds the input at both rails after the 20% over-range holds. In the whole circuit, with the real bias and the extracted core, the cascodes stay below 0.40 V over those holds at ss at both supplies, so the clamp was not made faster.
     - dtmos bench, overrange_cascode_vsg_v at every corner and at the crossings ss_1v26_m40c and ss_1v14_m40c_bcs.
   * - 17
     - ss, -40 C, the hold that follows a rail hold with the opposite full scale: the ADC capacitor carries the clamped level into the hold, and S3's closing kicks the DTMOS input to 0.431 V at 1.14 V and 0.442 V at 1.26 V in the review's run; the crossing ss_1v26_m40c gave 0.439 V in the whole circuit.
     - moderate
     - The weak devices of S3's hold buffer have l = 1u, so HOLD rises over about 8 ns at ss, -40 C (10-90%, from a run of the sampling cell alone) instead of 4.4 ns. The crossing ss_1v26_m40c then gave 0.432 V.
     - dtmos bench, vsg_max_v at the crossings; settle bench, settle_ns at ss_1v14_m40c, which rose by about 3 ns.
   * - 18
     - Power-down: with VBN low the clamp's sense node, the shunt's gate, has no path but leakage. The review asked where VBPC rests in power-down; the function bench at ss_1v14_m40c then failed to find its operating point with the extracted core, on the floating sense nodes.
     - moderate
     - VBPC rests at VDD in power-down (MOFFVBPC in the bias cell), which keeps the sensor off. An NMOS from each sense node to VSS with its gate on PD holds the shunt off.
     - wakeup bench, pd_ua at every corner; function bench at ss_1v14_m40c, which now runs.
   * - 19
     - Doubling S1 does little alone: in the review's run the input peaks at 0.414 V with S1 at 20u and 0.421 V at 10u, both with the slow S2, and at 0.481 V and 0.485 V with S2 on ph1 directly. The wider S1 doubles its common-mode step on the summing nodes (6.1 mV against 2.9 mV), with 58 uV differential and 7 uV on the held value.
     - minor
     - S1 stays at 20u; the slow S2 edge does the work, as the note on the sampling cell says.
     - offset bench (offset_sigma) and function bench (gain and INL).
   * - 20
     - ff, 85 C, 1.14 V: the clamp trips about 90 mV above full scale and draws 0.16 uA at full scale in the review's run, which bends the held value by -92 uV at +/-0.5 V.
     - minor
     - None; the figures at 1.14 V are in the OTA's note and in the crossings.
     - dtmos bench, inrange_clamp_na at ff_1v14_85c; function bench, inl_lsb at ff_1v14_85c (crossings).
   * - 21
     - The drawn core lost its estimated wire loads, but the common-mode copy in the stability bench is built from the schematic ota and cmfb, which now carry none. The review found that the estimates move either margin by less than 1 deg.
     - minor
     - The common-mode loop is now broken in a copy of the extracted core whose sink gates are moved to a port of their own, so both loops are the drawn circuit's and need no estimates inside the core.
     - stability bench, cm_pm_deg at every corner; tests of the gate split on a small netlist.
   * - 22
     - The note on the sampling cell said the sample buffer opens S2 within 60 ps of ph1 falling; the review's run gives about 0.25 ns at ss, -40 C, still about 1 ns after S1 opens. With the 3 ns ramp of that time, S2's slow edge left the bottom plate within 0.1 mV about 15 ns into ph1.
     - minor
     - The note now gives the review's figure.
     - settle and function benches.
   * - 23
     - A gradient of threshold or well doping across the input row would add an offset if the fingers of M1P and M2P sat on either side, and wells on INP and INN that touch would short the two inputs through the n-well.
     - serious
     - The PMOS inputs are 16 one-finger devices, each in its own n-well, in the order ABBAABBAABBAABBA with a dummy well on VDD at each end and 1.8 um of p-well between wells (NW.b1). The NMOS input pair is one common-centroid row, the fold sources, sinks and both cascode rows are mirrored about the centre line with dummy fingers at each end, and the CMFB capacitors sit beside the core.
     - layout/ota_cmfb.tcl draws the order from one string; the drc and lvs checks of signoff/ota_cmfb.toml; the planted fault input_well_spacing, which draws the wells 0.35 um closer and must fail drc. The offset bench gives only random mismatch: no gradient is simulated.

Programmable hold gain
----------------------

The plan for the hold gain of 1, 2 and 4 was given to a reviewer with no part in the change, who read the specification, the plan and the figures of the landed circuit and worked cases 24 to 28 by hand. The same review asked for five repairs of the landed circuit and its benches, a to e below. Each is covered by a bench run in CI or by the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - ff, 1.26 V, 85 C, gain 4, a sample at the rails: the one flipped 0.25 pF unit cannot take the sampled charge, the whole P tail steers into one DTMOS input, and its fold sink cannot take it; an open-loop run of the case reached 0.589 V.
     - serious
     - A PMOS clamp on each lower fold node, gated by the other lower fold node, with its n-well on VBN (MFOLDCLAMPP and MFOLDCLAMPN), holds the steered input's drain in saturation. The same hold at ss then drove the DTMOS cascodes to 0.476 V: the N tail, wider than the fold source's share, pulled the other upper fold node down, and its fall dragged VBPC down by 0.13 V through the cascode's gate. An NMOS clamp from VDD on each upper fold node, gated by the other (MHIGHCLAMPP and MHIGHCLAMPN), a wider replica top device in the bias that keeps VBPC closer to VDD, and 0.25 pF across the replica cascode followed.
     - dtmos bench, vsg_max_v over rail and over-range holds at gains 1, 2 and 4, every corner; the notes on the rail-hold clamps and on the cascodes in the gain-4 rail hold.
   * - 25
     - ss, -40 C, gain 4: VBP and VBN are the gates of the bias's own diodes, so an extra bias leg cannot scale the OTA's current, and settling stays near 110 ns.
     - serious
     - The OTA runs at the current that gain 4 needs at every gain: P tail and fold sources 200u, N tail 120u, about 290 uA at tt.
     - gain bench, gain_settle_ns at every corner (row gain_settling); function bench, power_uw at tt (row active_power).
   * - 26
     - ff, 85 C, gain 4, a -FS hold: at twice the current in the same devices the NMOS sink and cascode need 0.41 to 0.46 V against 0.38 V, and the static gain error reaches about 2 %.
     - serious
     - Every OTA device was widened with the current, with 10 um fingers for the wide devices, so that the current densities stay where the rows were met; the static gain error is given at every gain.
     - gain bench, gain_error_pct and gain_inl_lsb at every corner (rows gain_error and gain_linearity); model bench, static_error_pct_g1, _g2 and _g4.
   * - 27
     - ff, a change from gain 4 to 1 between holds with a current that follows the gain: the CMFB capacitor carries the old VBCM into the first share, and the output common mode is off by 40 to 75 mV.
     - serious
     - The current does not change with the gain (case 25).
     - gain bench, gain_change_error_pct (row gain_change).
   * - 28
     - The Icarus reset test with PD high from power-up: a gain register without a reset leaves FB1 and FB23 unknown.
     - serious
     - PD resets the register to gain 1 asynchronously, and FB1 and FB23 join the reset test. They reach the sampling network through latches open in ph1, so that a new gain never changes a hold (the note on the gain register).
     - logic bench, rows logic_bench and logic_reset.
   * - a
     - The wake-up's CMFB-reset hold had run only at zero input, though the summing nodes sit 45 to 110 mV off VCMI for the whole hold.
     - moderate
     - The dtmos bench's pattern starts before PD falls, with a rail value in the CMFB-reset hold and the 1.2 times full-scale value among the first holds; the bench fails if the reset hold holds no rail.
     - dtmos bench, reset_hold_vsg_v (the largest source-gate voltage in that hold) beside vsg_max_v, every corner; tests of the pattern in tests/test_dtmos_bench.tcl.
   * - b
     - The model's SNDR rested on a tracking nonlinearity that nothing compared with the transistors: the ramp moves 0.25 V/us against 7.6 V/us for the tone.
     - moderate
     - The model bench holds 32 samples of the full-scale tone near Nyquist on the transistors, fits a sine at the known frequency to the held values, and prints the distortion-only SNDR of the transistors and of the model on the same samples, and agree_tone_mv. The model's sample and hold delays come from the phase edges of the transistor run, and its tracking was mended (the note on the model's tracking delay).
     - model bench, tone_sndr_difference_db at every corner (row model_tone_agreement, at most 1 dB).
   * - c
     - The kT/C estimate left out the summing-node capacitance.
     - minor
     - The track deck adds the OTA input, the wells and the wire estimates on the summing nodes, and the noise is that of the held charge, (Cs (v_top - v_bottom) + Cp v_top) / Cs.
     - model bench, ktc_noise_estimate_uv_g1, _g2 and _g4 and sndr_db (stretch row sndr).
   * - d
     - Nothing showed that the DTMOS junction current stays far from turning on the vertical PNP to the substrate, and the largest forward bias falls in a rail hold, where body_pct is not taken.
     - minor
     - The dtmos bench prints the body current at the run's largest source-gate voltage and the collector current of the kit's vertical PNP (pnpMPA) with the device's junction area at that voltage and the corner's temperature.
     - dtmos bench, body_at_vsg_max_na, pnp_emitter_um2 and pnp_collector_na at every corner; the datasheet's DTMOS rows.
   * - e
     - The fold sources and sinks were mirrored, not interleaved, and their centroids lay about 34 um apart.
     - moderate
     - The fold sources share two interleaved rows with the P tail, the upper row the lower one reversed, and the fold sinks fill two interleaved rows, so that the centroids of each pair coincide; the layout script prints them.
     - layout/ota_cmfb.tcl and its log; drc and lvs of signoff/ota_cmfb.toml.
   * - f
     - At ff, 1.14 V, 85 C, full-scale input: the first hold after READY is outside 0.1 %, yet the documents called READY a valid flag.
     - minor
     - READY documented as the end of wake-up; output valid one hold later there.
     - README; datasheet.
   * - g
     - Gain 4, tt, mismatch: the OTA offset reaches the output times 4 + Cp/Cu (7.8 with 0.25 pF units), 5.4 mV sigma over 119 samples.
     - serious
     - NMOS inputs 80u/1u; 0.375 pF units.
     - row offset_sigma_gain4.
