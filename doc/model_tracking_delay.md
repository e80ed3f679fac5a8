# Tracking delay of the model

The model bench compares the model with the transistors over 32 holds of the full-scale tone of the stretch SNDR (2.43 MHz), read 95 ns into each hold and fitted with a sine at the known frequency. Before the model was changed, that comparison (a scratch transient of the whole circuit at each corner, and the model of commit cc5ccd1 with the parameters of its model bench runs) gave a distortion-only SNDR of 75.6 dB on the model against 69.6 dB on the transistors at tt_1v20_27c, and 64.5 dB against 59.3 dB at ss_1v14_m40c. The model's tracking time constant was the series resistance of the source, the input switch and S1 times Cs, so 0.71 ns at tt, where the transistors' held charge lags the input by 1.25 ns.

Scratch runs on the transistors found the cause in the tracking, not in the hold. At tt the input voltage at the sampling instant already holds the distortion (71.8 dB), and the charge on the summing node just after ph1e falls holds all of it (69.6 dB). An AC sweep of the network in ph1 at each level of both inputs gave the delay of the held charge behind the input, (Cs (v_top - v_bottom) + Cp v_top) / Cs. From an ideal source that delay is S1's resistance times Cs and the summing node's 0.47 pF, plus the input switch's resistance times Cs and a further 0.41 to 0.52 pF on the bottom plate, to within 1 ps at tt and at ss. The 500 Ohm source charges the whole input, 1.75 to 1.89 pF per side at tt, most of it beyond Cs the channels and junctions of the 160u/320u input switch. That capacitance falls by 0.14 pF towards the ends of the swing at tt, and at ss the switch's resistance peaks at 192 Ohm where the parabola of conductance reached only 130 Ohm. A first-order estimate from the swept delay gives 69.8 dB at tt and 59.4 dB at ss, as the transient did.

The model now tracks with the delay of those three paths, with the input capacitance and the switch's conductance as quartics about VCMO and the conductance fitted to a relative error. In a scratch run of the model this gave 68.9 dB at tt against 69.6 dB. The rest came from the hold. The model took the static error as the output over A beta with A the small-signal gain at the final output, which triples the cubic term of the bow, since the input that holds an output is the integral of 1/A over the output. With that integral the model gave 69.7 dB at tt and 59.3 dB at ss, and its agreement over the ramp improved from 0.37 mV to 0.12 mV at tt and from 0.36 mV to 0.06 mV at ss (model bench at tt on commit 6d7cb5f and at ss on commit b25493d). At ff_1v26_85c it gave 72.9 dB against 73.6 dB (commit b25493d). The gain was a parabola through its values at zero and full-scale output, and a sweep of nine output levels at ff showed the gain 3 % below its centre value at half scale and 26 % below at full scale, where the parabola puts it 6 % below at half scale, so the parabola overstated the bow in the middle of the swing. The model bench now fits an even quartic to that sweep, and the model then gives 69.8 dB at tt, 59.3 dB at ss and 73.4 dB at ff (commits 38681e5 and a4aef67). After the OTA was widened, the OTA's gain curve overstated the bow at ff, and the model now takes the static error from the hold's static loop gain (see the note on the static error of the model's hold).

On the four-unit sampling network every unit has its own input switch (40u/80u, a quarter of the 160u/320u switch above) and its own bottom plate, and all four units sample. The units are equal, so the bench's switch sweep puts the four switches and the four capacitors in parallel, and its track deck takes the held charge with the mean of the four bottom plates. Seen from the input this is the network described above, and the model keeps its three delay paths.
