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
     - The logic bench from every unused code and the reset test in Icarus; neither is built yet and both are on the pending list.
   * - 8
     - ss, -40 C, -FS to +FS with the ADC capacitor holding the previous sample: slewing takes about 28 ns, not 10 ns.
     - moderate
     - Budget redone with the full step and C_eff of about 1.75 pF, 48 ns at ss against 80 ns.
     - settle bench, figure settle_ns, with the load holding -FS, every corner.
   * - 9
     - The fold devices carry about as much gm as the inputs, so OTA noise is about 120 uV and not 70 uV, and their mismatch weighs as much as the inputs'.
     - minor
     - Noise comes from .noise with every device; fold sources and sinks are at least 20 um2 each.
     - offset bench, figure offset_mv over 30 mismatch samples (row offset_sigma); the model's noise figure is not built yet.
   * - 10
     - The over-range run 20% beyond full scale never drives an output into the rail at any corner, so a missing fold-node clamp still passes the DTMOS row.
     - serious
     - The dtmos bench also holds the input at the rails in both polarities, and vsg_max_v includes those holds; body_pct is taken from the in-range holds.
     - dtmos bench, every corner. The rail holds now show a new fault: the sample phase after a rail hold kicks the summing node through Cs, and the PMOS input reaches 0.486 V at ss_1v14_m40c. It is open and listed.
   * - 11
     - A wake-up where READY rises for a hold that is still wrong, with the next hold right, passes the wake-up row although the ADC took a bad sample; and the release just before a rising edge, which leaves the bias least time, was not run.
     - serious
     - The wakeup bench fails unless every hold with READY high, the first included, is within 0.1% of the final value 80 ns after ph2 starts, and a fourth release falls just before a rising edge.
     - wakeup bench, every corner.
   * - 12
     - A fold-node clamp set at VBPC + 0.40 V conducts in normal operation at ss, -40 C, where the fold node sits up to 0.37 V above VBPC, taking most of the cascode's gain and half the sourcing slew current.
     - serious
     - Each clamp is a DTMOS PMOS from its output to VSS with its gate on VBPC, so the output controls it. A scratch run took 0.6 nA at ss, 9 nA at tt and 41 nA at ff at full scale, and the whole fold-source current with the OTA inputs at the rails.
     - ota_ac bench (gain_edge_db, the gain with the outputs at VCMO +/- 0.25 V), settle bench (slewing), and the dtmos bench rail holds. The clamps being DTMOS, their reverse leakage against an off drain current fails the body-current row; that is open and listed.
