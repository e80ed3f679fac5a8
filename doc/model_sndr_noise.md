# SNDR near Nyquist on the model

The stretch row asks for an SNDR of at least 66 dB near Nyquist at full scale, on the model with kT/C and OTA noise estimated from .noise. The model bench plays a 2.43 MHz tone of 0.5 V amplitude over 4096 samples, with a noise sample of each estimate added to every held value. The row is missed at every corner.

| Corner | sndr_db | Distortion, transistors | kT/C estimate | OTA estimate |
|---|---|---|---|---|
| tt_1v20_27c | 65.1 dB | 69.6 dB | 129 uV | 96 uV |
| ss_1v14_m40c | 59.2 dB | 59.3 dB | 104 uV | 55 uV |
| ff_1v26_85c | 64.6 dB | 73.6 dB | 154 uV | 117 uV |

The figures are from the model bench at each corner, on commit 38681e5 at tt and on commit a4aef67, which changed only the model's defaults, at ss and ff, with the OTA core extracted and the rest schematic. The noise figures are rms differential at the held value and are estimates from .noise. At tt the noise alone allows 66.8 dB, and the tracking distortion takes it to 65.1 dB. At ss the input switch's resistance, which peaks at 192 Ohm just above mid-rail, sets the distortion, and the transistors show it as the model does. At ff the noise allows 65.2 dB.

## Tracking against the transistors

A slow ramp cannot test the model's tracking, since it moves at 0.25 V/us against 7.6 V/us for the tone. The model bench therefore also runs the whole circuit over 32 holds of the same tone, from the first hold after READY, and the model, noiseless, over the same holds. Each held value is read 95 ns into its hold, as over the ramp. A sine at the known frequency (offset, cosine and sine terms) is fitted to each record by least squares, and the distortion-only SNDR is the sine's power over the power that the fit leaves. In 32 holds the aliased third harmonic lies 0.86 of a bin from the tone, so the fit takes up a few percent of its power, in both records alike.

| Corner | Transistors | Model | Difference | agree_tone_mv | agree_mv |
|---|---|---|---|---|---|
| tt_1v20_27c | 69.64 dB | 69.77 dB | 0.13 dB | 0.47 | 0.11 |
| ss_1v14_m40c | 59.31 dB | 59.26 dB | 0.05 dB | 0.91 | 0.06 |
| ff_1v26_85c | 73.63 dB | 73.44 dB | 0.20 dB | 0.32 | 0.20 |

The project's row model_tone_agreement holds the difference to at most 1 dB at every corner. It was added to signoff/sampler.toml after these runs showed the difference at 0.05 to 0.20 dB. The planted fault of the swapped sampling phases, run at tt on a patched copy of commit 2fd6f4b, gives 61.2 mV over the ramp and a difference of 12.9 dB (56.8 dB on the transistors), so it fails this row as well as model_agreement. agree_tone_mv is the largest difference between the two records' held values and agree_mv the one over the ramp.

The transistors' tone, 7.9 us of the whole circuit, runs in the background beside the block runs and the ramp, so the bench runs two simulations at once for most of its time. The bench took 14.5 min at tt, 13.6 min at ss and 11.6 min at ff, against 9.0, 10.7 and 9.2 min before the tone was added, each alone on this machine's 8 cores while other work ran beside it.

The model takes SAMPLE_DELAY and HOLD_DELAY from the transistor ramp at its corner, as the mean delay from the fall of CLK at the macro's pin to the fall of ph1e and to the rise of ph2 through mid-supply after READY. The bench's own clock driver makes CLK lag the clock source, and the model's testbench lags its clock by the same measured delay.

| Corner | CLK lag | SAMPLE_DELAY | HOLD_DELAY |
|---|---|---|---|
| tt_1v20_27c | 0.128 ns | 0.366 ns | 2.156 ns |
| ss_1v14_m40c | 0.148 ns | 0.494 ns | 2.615 ns |
| ff_1v26_85c | 0.112 ns | 0.283 ns | 1.848 ns |

Before it was mended, the model gave 75.6 dB at tt against 69.6 dB on the transistors, 64.5 dB at ss against 59.3 dB and 68.4 dB at ff against 73.6 dB. The note on the tracking delay of the model gives the causes and the runs that showed them. The 500 Ohm source charges the whole input, 1.75 to 1.89 pF per side with the input switch's channels and junctions, and at ss the switch's resistance peaks more sharply than a parabola of its conductance can follow. The model now tracks with the delay of the source, the input switch and S1 through the capacitance that each charges, and takes the static error from the integral of 1/A over an even quartic of the gain. It now takes it from the integral of 1/T over the hold's static loop gain T, which the note on the static error of the model's hold describes.

## Noise estimate

The kT/C estimate is the noise of the charge that S1 leaves on the summing node, (Cs (v_top - v_bottom) + Cp v_top) / Cs, from .noise of the sampling network and the OTA core in ph1. The summing nodes carry the top level's n-well and wire estimates, and Cp is the summing node's capacitance besides Cs, from .ac of a copy with S1 open at 100 MHz, where most of the sampled noise lies. Cp is 0.47 pF at each corner. At tt it is 0.48 pF from 100 kHz to 10 MHz and 0.40 pF above 1 GHz. The earlier estimate, the voltage across Cs with only the wire and S1's junctions on the summing node, gave 95 uV at tt, 80 uV at ss and 109 uV at ff. The held charge gives 129 uV, 104 uV and 154 uV. At tt, 2kT (Cs + Cp) / Cs^2 alone gives 110 uV, and the bottom plate's own noise through the source and the input switch makes up the rest.

The OTA estimate integrates the noise at the OTA's outputs in hold at the ADC's capacitors from 1 MHz, less the ADC's own switch noise. The device spectra of the hold deck, read from ngspice's noise plot at tt_1v20_27c, show why. Of 178 uV rms at the outputs, 123 uV lay above 300 MHz, where the ADC's input switch and capacitor filter it, and S3 and the ADC's switch made 23 % and 21 % of the power. At the ADC's capacitors the total was 134 uV, of which 37 % of the power was the ADC's switch. That is the ADC's own kT/C noise and stands in the ADC's budget, not the sampler's.

At ff_1v26_85c the estimate was 277 uV at the outputs, and 51 % of the power at the ADC's capacitors was shot noise of the DTMOS inputs' drain junctions, whose bodies are the summing nodes. The summing nodes have no DC path in hold, so that current noise integrates on Cs, and its spectrum falls as 1/f from 1 kHz (203 uV rms between 1 kHz and 10 kHz alone). In the sampler S1 resets the summing nodes every 200 ns, so this noise builds up over one hold only, which its density at 1 kHz puts at about 13 uV rms. The sweeps start at 1 MHz, which keeps about half of that. The OTA's white noise floor below 1 MHz, which a held value does carry, is about 15 uV rms at tt and is dropped with it.

## Attempts on the sampling network

Three attempts changed the sampling cell only and ran the model bench at each corner, with the earlier model and the earlier kT/C estimate. The OTA core, and so its layout, stayed unchanged. The figures are from that model with its parameters from the extracted core and the schematic sampling network.

| Attempt | Sampling network | tt_1v20_27c | ss_1v14_m40c | ff_1v26_85c | Run |
|---|---|---|---|---|---|
| 1 | Cs 1 pF, S2 160u/320u, S1 20u/40u | 67.7 dB | 63.8 dB | 64.6 dB | commit 22cc6b4, kept |
| 2 | Cs 2 pF, S2 160u/320u, S1 40u/80u | 69.1 dB | 58.6 dB | 67.0 dB | commit add6a70 with the cell changed, as in d1a7b1e |
| 3 | Cs 2 pF, S2 320u/640u, S1 40u/80u | 69.7 dB | 64.2 dB | 67.1 dB | commit add6a70 with the cell changed |

The wider input switch halves its resistance swing with each doubling. A 2 pF capacitor cut the kT/C noise and raised the feedback factor in hold, but it doubled the tracking time constant's swing, so ss fell back to 58.6 dB. It also moved the summing node further in a rail hold, and the whole run on d1a7b1e gave a DTMOS forward bias of 0.494 V at ff, against the limit of 0.45 V (see the note on the sampling capacitor and the rail hold). Attempt 1 is kept.

Those figures overstate the SNDR. The earlier model missed most of the input switch's channel capacitance and the sharpness of its resistance peak at ss, and the earlier kT/C estimate missed Cp. A wider input switch also adds channel capacitance that the 500 Ohm source must charge, which the mended model now counts. A 66 dB SNDR at every corner needs less kT/C noise at tt and ff, so a larger Cs with a DTMOS input pair that tolerates the rail hold, and at ss an input switch whose resistance does not peak near mid-rail, such as a bootstrapped switch, which the specification's transmission-gate switches rule out. The row stays on the pending list.
