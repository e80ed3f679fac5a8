# Run time of the whole-circuit benches

The programmable hold gain roughly doubled the cost of every whole-circuit transient. The flattened sampler now holds 952 MOS devices: 345 in the extracted OTA core (one per drawn finger, where 213 were before), 334 in the sequencer's gate netlist, 108 in the clock generator, 100 in the four-unit sampling network, 36 in the gain latches and 23 in the bias. A 1.6 us cut of the settle deck took 2 min 21 s at tt_1v20_27c, and the gain bench's 7.8 us took 14 min 52 s, so the benches of the gain-1 plan would no longer fit CI's 30 minutes on 8 cores.

ngspice spends that time in device evaluation at each time point, and the 1 ns (or 0.5 ns) largest step of the decks sets most of the time points in the quiet parts of each phase. KLU in place of the default Sparse 1.3 saved 7 % on the settle cut. A 2 ns largest step saved 34 % (4 ns gave no more), and reltol 1e-3 in place of 1e-4 with the 2 ns step saved 60 %. The held values at the end of each hold of that cut moved by at most 5 uV.

The long decks therefore run at reltol 1e-3 with a 2 ns largest step, which is the simulator's default tolerance. Each was compared with a run at reltol 1e-4 and a 1 ns step on the same circuit and corner:

| Bench | Corner | reltol 1e-4, 1 ns | reltol 1e-3, 2 ns | Time |
|---|---|---|---|---|
| gain | tt_1v20_27c | gain_error_pct 2.2346, gain_inl_lsb 0.338, gain_settle_ns 59.1, gain_change_error_pct 0.0743 | 2.2354, 0.340, 57.6, 0.0761 | 14 min 52 s against 6 min 18 s |
| function | tt_1v20_27c | inl_lsb 0.0995, power_uw 340.46 | 0.0980, 340.37 | 11 min 30 s against 5 min 29 s |
| wakeup | ff_1v26_85c | wake_ns 1376.9, pd_ua 1.6855 | 1377.0, 1.6961 | 14 min 36 s against 7 min 15 s |

The offset deck follows at the same settings. It reads the held output at the end of the second hold after READY and stops there, at 1.8 us, since in four mismatch samples at tt_1v20_27c its differential output there agreed within 10 uV with the output four holds later. The settle deck, whose locked row bounds the settling time itself, keeps reltol 1e-4 and its 0.5 ns step, but takes its -FS and +FS samples in the first two sample phases after READY and stops 1 us into the stretched hold, at 2.9 us instead of 3.7 us. At ss_1v14_m40c, on the circuit of commit 6638d09, the shorter deck gave settle_ns = 26.24 ns against 26.86 ns, final_v 0.49792 V against 0.49795 V, in 4 min 1 s against 6 min 32 s. The dtmos bench runs at reltol 1e-3 and keeps its 0.5 ns step. At ss_1v14_m40c, reltol 1e-3 with a 1 ns step gave a largest source-gate voltage 1.6 mV below the run at reltol 1e-4 and 0.5 ns (0.4647 V against 0.4663 V) in half the time, so the step is kept to hold the peak; that setting has not been timed on its own.

The function deck at tt_1v20_27c on commit 81605f9, with the upper fold clamps, stopped at 4.9 us on a time step too small at the input node, at a falling CLK edge. Scratch copies of the deck stopped at the same point with itl4=40 and with abstol=1e-11 and vntol=1e-5, and ran through with a largest step of 1.9 ns, which the deck now uses.

The whole `.ci/run` on commit ca76a34, in a clean clone with an empty HOME and nothing else running, took 36.5 minutes: 26.4 for the sampler's spec rows, 9.5 for its planted faults and under a minute for the build, the tests, the rule count and the OTA core's sign-off. Signoff starts the runs in the order of the rows, the locked rows first, on eight workers. The transistor benches of the locked rows and the 30 offset samples kept all eight busy for the first 14 minutes; the model benches at the three corners, each with three transistor decks and its block runs beside them, and the gain benches then shared the cores and ended together after 26 minutes. In the faults, which run side by side, the gain decode fault's three gain runs took 9.5 minutes and set the time. The spec rows are bound by the cores: about 200 CPU-minutes of whole-circuit transients at 952 MOS devices each. The 30 minutes of the plan are not met.

The run on commit 8f88a25 took 37.9 minutes: 26.5 for the spec rows and 10.7 for the faults.

The run on commit f40d6c3 took 60.6 minutes: 48.1 for the spec rows and 11.8 for the faults. Its new row, offset_sigma_gain4, runs the 1.8 us offset deck at gain 4 on 100 mismatch samples, about 70 s of one core each, so it adds about two hours of CPU time, the largest block of the run. Fewer samples would leave the row's sigma uncertain by more than 10 %.

In the offset decks the time step too small came at 1.1 us, where the bench's ideal CLOCK pulse starts its fall after the release: in sample 10055 of the gain-1 deck on commit a8d39e8, and in gain-4 samples 99 and 10054 of the circuit of commit f40d6c3, the last two with the step cut to 2.4e-21 s. Sample 10054 also stopped there on the circuit of commit 9cf1ec0, and on f40d6c3 it stopped with the 100 fF pads and the 1.9 ns step. Scratch copies of its deck stopped at the same instant with a 0.7 ns print step, and ran through with the pulse's delay moved from 100 ns to 100.0137 ns. The stop therefore follows the source's breakpoint rather than the circuit's edge. The decks keep their clock as it is, since the 100 samples of CI and the 30 of the offset row run through on it.
