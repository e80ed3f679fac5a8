# Sampling capacitor and the rail hold

The sampling capacitors were raised from 1 pF to 2 pF, with S1 twice and S2 four times as wide, to lower the noise on the held value for the stretch SNDR. Single bench runs at ss_1v14_m40c met every row. The dtmos bench of the whole `.ci/run` on commit d1a7b1e, stopped once the transistor benches had run, then gave a largest DTMOS forward bias of 0.494 V at ff_1v26_85c and 0.424 V at tt_1v20_27c, against 0.419 V and 0.383 V with 1 pF and the limit of 0.45 V.

The peak falls 22 ns into the hold after a sample of the input at the rails (INP at VDD, INN at VSS), on the input devices of SUMN, while the over-range clamp holds the output. With the output held, the summing node takes up what is left of the sampled charge. It moves by that shortfall times the share of Cs in the summing node's capacitance, which rises from about 0.6 at 1 pF to about 0.75 at 2 pF.

The capacitors are back at 1 pF and S1 at 20u/40u. S2 stays four times as wide as before, for the tracking distortion at ss, and its sample buffer stays scaled with it.
