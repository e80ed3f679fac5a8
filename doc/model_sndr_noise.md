# SNDR near Nyquist on the model

The stretch row asks for an SNDR of at least 66 dB near Nyquist at full scale, on the model with kT/C and OTA noise estimated from .noise. `make linearity` on commit 152beaf ran the model bench at the three corners and gave 63.9 dB at tt_1v20_27c, 53.2 dB at ss_1v14_m40c and 60.7 dB at ff_1v26_85c for a 2.43 MHz tone of 0.5 V amplitude over 4096 samples. The row is missed at every corner.

At tt and ff the noise sets the figure. The .noise estimates at tt are 178 uV rms of amplifier noise in hold and 95 uV of kT/C, 202 uV in all, where the plan budgeted 150 uV. A full-scale sine of 354 mV rms over 202 uV leaves 64.9 dB before any distortion. The amplifier's noise reaches the output with a noise gain of 1/beta, which is 1.7 at the loop's crossover at tt (a feedback factor of 0.59, from the note on the OTA's low-frequency input capacitance), and at ff the estimate rises to 277 uV.

At ss the input switch sets the figure. Its on-resistance at VCMO is 475 Ohm and peaks near 790 Ohm just above it at ss, -40 C, 1.14 V, against 45 to 99 Ohm at the other corners, and the top-plate switch adds 1.26 kOhm. The tracking time constant, the 500 Ohm source, the input switch and the top-plate switch in series with 1 pF, then varies with the level by up to 0.75 ns over the swing, and the tracked value bends where the tone is steepest.

No fix is made here, since the row is a stretch. A larger sampling capacitor or a smaller summing-node load would lower both noise terms, and a wider or boosted input switch would lower the distortion at ss, at a cost in power, area and settling that no run has weighed yet.
