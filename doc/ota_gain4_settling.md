# Settling at a hold gain of 4 at the slow corner

The gain bench, run on the integration of this core with the four-unit sampling network (commit 56c6dab, extracted core), gave gain_settle_ns = 82.2 ns at ss_1v14_m40c against the 80 ns of the specification, and 45.1 ns at ff_1v26_85c. The same bench with every block as a schematic gave 77.7 ns at ss. After the first 20 ns the error falls as one exponential with a time constant of 8.8 ns, where the stability bench's crossover at gain 4 (25.8 MHz, feedback factor 0.135) gives 6.2 ns. The OTA runs at 240 uA at tt, twice its gain-1 current, as planned, but its inputs, twice as wide, lowered the feedback factor at every gain.

In a scratch run of the schematic, the P tail, fold sources, N tail, fold sinks and both cascodes made 1.25 times wider again, with the inputs kept at 160u and 40u, gave 68.6 ns at ss, at 243 uW against 202 uW in that bench at ss, about 410 uW at tt by the same ratio. The inputs then run 25 % denser, which raises the DTMOS source-gate voltage by about 6 mV at ss. No change was made, since it moves the current and power that the plan fixed.
