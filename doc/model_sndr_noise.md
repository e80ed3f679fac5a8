# SNDR near Nyquist on the model

The stretch row asks for an SNDR of at least 66 dB near Nyquist at full scale, on the model with kT/C and OTA noise estimated from .noise. The model bench plays a 2.43 MHz tone of 0.5 V amplitude over 4096 samples. With 1 pF sampling capacitors and a 40u/80u input switch, `make linearity` on commit 152beaf gave 63.9 dB at tt_1v20_27c, 53.2 dB at ss_1v14_m40c and 60.7 dB at ff_1v26_85c. The input switch is now 160u/320u, and the noise is estimated where the ADC samples it. The row is then met at tt and missed at ss, where the input switch's on-resistance sets the figure, and at ff, where the noise and the curvature of the gain set it.

## Noise estimate

The first estimate integrated the noise at the OTA's outputs in hold from 1 kHz to 10 GHz. Two parts of that figure never reach a held value. The model bench now integrates at the ADC's capacitors from 1 MHz, and takes off the ADC's own switch noise.

The device spectra of the hold deck, read from ngspice's noise plot at tt_1v20_27c, show where the first figure came from. Of 178 uV rms at the outputs, 123 uV lay above 300 MHz, where the ADC's input switch and capacitor filter it, and S3 and the ADC's switch made 23 % and 21 % of the power. At the ADC's capacitors the total was 134 uV, of which 37 % of the power was the ADC's switch. That is the ADC's own kT/C noise and stands in the ADC's budget, not the sampler's.

At ff_1v26_85c the estimate was 277 uV at the outputs, and 51 % of the power at the ADC's capacitors was shot noise of the DTMOS inputs' drain junctions, whose bodies are the summing nodes. The summing nodes have no DC path in hold, so that current noise integrates on Cs, and its spectrum falls as 1/f from 1 kHz (203 uV rms between 1 kHz and 10 kHz alone). In the sampler S1 resets the summing nodes every 200 ns, so this noise builds up over one hold only, which its density at 1 kHz puts at about 13 uV rms. The sweeps now start at 1 MHz, which keeps about half of that. The OTA's white noise floor below 1 MHz, which a held value does carry, is about 15 uV rms at tt and is dropped with it.

On the 1 pF network these changes, with the model's sampling capacitor now measured at each corner (1.11 pF at ss and 0.91 pF at ff), moved the SNDR from 63.9 to 66.2 dB at tt and from 60.7 to 64.5 dB at ff, and left ss at 52.6 dB (model bench at each corner on commit add6a70).

## Attempts

Each attempt changed the sampling cell only and ran the model bench at each corner, with the noise estimated as above. The OTA core, and so its layout, stayed unchanged. The figures are from the model with its parameters from the extracted core and the schematic sampling network.

| Attempt | Sampling network | tt_1v20_27c | ss_1v14_m40c | ff_1v26_85c | Run |
|---|---|---|---|---|---|
| 1 | Cs 1 pF, S2 160u/320u, S1 20u/40u | 67.7 dB | 63.8 dB | 64.6 dB | commit 22cc6b4, kept |
| 2 | Cs 2 pF, S2 160u/320u, S1 40u/80u | 69.1 dB | 58.6 dB | 67.0 dB | commit add6a70 with the cell changed, as in d1a7b1e |
| 3 | Cs 2 pF, S2 320u/640u, S1 40u/80u | 69.7 dB | 64.2 dB | 67.1 dB | commit add6a70 with the cell changed |

The wider input switch halves its resistance swing with each doubling. Attempt 1 lifted ss from 52.6 to 63.8 dB and tt from 66.2 to 67.7 dB. At ff it left 64.6 dB, where the noise and the curvature of the OTA's gain against output level, 58.2 dB at VCMO and 55.6 dB at full scale, share the error.

A 2 pF capacitor cut the kT/C noise and raised the feedback factor in hold, which lowered the amplifier's noise and the gain's curvature in the held value, and attempt 2 met the row at tt and ff. It doubled the tracking time constant's swing, so ss fell back to 58.6 dB. It also moved the summing node further in a rail hold, and the whole run on d1a7b1e gave a DTMOS forward bias of 0.494 V at ff, against the limit of 0.45 V (see the note on the sampling capacitor and the rail hold). Attempt 3 doubled the input switch again and reached 64.2 dB at ss, with the same capacitors, and already gave 0.430 V at ss.

Attempt 1 is kept. Its wider input switch raised the largest DTMOS forward bias at ff_1v26_85c from 0.419 V to 0.434 V, and at the crossings the dtmos bench gave at most 0.428 V (signoff sim on commit 22cc6b4). At ss_1v14_m40c it gave 49.8 ns of settling and 81.0 degrees of phase margin, and the function bench at ff_1v26_85c an INL of 0.092 LSB.

At ss the noise is not the limit. With the noise off, the model of attempt 1 gives 64.7 dB at ss_1v14_m40c, and with the input switch's conductance held at its mid-rail value as well it gives 79.5 dB. The input switch of transmission gates at 1.14 V and -40 C has both devices near threshold at mid-rail, so its resistance peaks there at about 190 Ohm for 160u/320u and falls to 16 Ohm at full scale. A 66 dB SNDR at every corner would take 2 pF capacitors with a DTMOS input pair that tolerates the rail hold, and an input switch about 16 times the first cut, or a bootstrapped switch, which the specification's transmission-gate switches rule out. The row stays on the pending list after these three attempts.
