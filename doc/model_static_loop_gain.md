# Static error of the model's hold

The model holds each sample with the static error of the hold loop, the integral of 1/T over the output, where T is the static loop gain of the hold at gain 1, 2 or 4. The stability bench's runs give T at zero output at each gain as |T|/cos(phase) at 10 kHz, and the loop deck (benches/model_loop.sp) gives its fall with the output at gain 1. The loop deck is the stability bench's hold loop with a DC servo in series with the injection sources, which sets the differential output to 0, 0.25, 0.375, 0.4375 and 0.5 V, and it reads the loop gain at each level by double injection. The model takes that fall as an even quartic relative to its value at zero output.

## The failure

After the OTA was widened (P tail and fold sources 200u, N tail 120u), the model bench on commit 6638d09 missed the row model_tone_agreement at ff_1v26_85c. These are its runs at each corner (`signoff sim signoff/sampler.toml model`), with the OTA core extracted and the rest schematic:

| Corner | Transistors | Model | Difference | agree_mv | agree_tone_mv |
|---|---|---|---|---|---|
| tt_1v20_27c | 69.69 dB | 69.60 dB | 0.09 dB | 0.077 | 0.53 |
| ss_1v14_m40c | 58.89 dB | 58.80 dB | 0.08 dB | 0.042 | 1.31 |
| ff_1v26_85c | 74.24 dB | 72.77 dB | 1.47 dB | 0.263 | 0.39 |

## Cause

The model took the static error as the integral of 1/A over the output divided by one feedback factor, with A the OTA's open-loop gain against output level and the feedback factor the loop gain at 10 kHz over A at zero output. Runs of the model alone on the parameters of the ff run above gave 74.37 dB with A held at its centre value and 78.45 dB with the tracking made linear, so the excess came from the hold. A least-squares fit of the 32 held values with a sine, its cosine and the terms in x^3 and x^2 dx/dt of the input x gives the compressive term in x^3 at full scale as 94 uV on the transistors and 189 uV on the model, so the model's static bow was twice the circuit's.

Scratch runs of the loop deck at ff_1v26_85c showed why. From zero to 0.5 V of output, T falls by 17.4 % (159.7 to 132.0) while the OTA's own gain in the same loop falls by 25.0 % (953.9 to 715.5). The feedback factor at low frequency is 0.17, against 0.41 at the loop's crossover, and it rises as the OTA's gain falls with frequency. Most of the static error is therefore charge that nodes inside the OTA, which move with the output, couple back onto the summing nodes, and that part does not grow with the OTA's input towards full scale. With the integral of 1/T the model's term in x^3 is 84 uV at ff. The widening made this worse at ff, where the feedback factor at DC is now 0.16 against 0.30 in the CI run on commit 669f08a.

At ff the loop gain read at 10 kHz, 152.7, is also 4.4 % below the static value. The DTMOS inputs' junctions leak from the summing nodes at 85 C and lower the loop gain below a few kHz (47 at 1 kHz), and the OTA's pole lowers it above 100 kHz. Both move only the imaginary part of 1/T to first order, and in the scratch runs the inverse of the real part of 1/T stayed at 159.70 within 0.01 % from 1 kHz to 100 kHz.

## The fix

The model's parameters GAIN_CENTRE, GAIN_CURVE, GAIN_QUARTIC and BETA_G1 to BETA_G4 are replaced by LOOP_G1, LOOP_G2 and LOOP_G4, the static loop gain at zero output at each gain, and LOOP_CURVE and LOOP_QUARTIC, its relative fall with the output. The loop deck replaces the model's gain deck and still prints gain_centre_db and gain_edge_db, now the OTA's gain inside the hold loop. Scratch runs of the loop deck at gains 2 and 4 found the same relative fall as at gain 1 within 0.07 % at each corner, so the bench runs it at gain 1 only. It takes 36 s at tt, 28 s at ss and 87 s at ff, where the gain deck took 52 s, 50 s and 18 s.

The model bench on commit 7209bdd gave:

| Corner | Transistors | Model | Difference | agree_mv | agree_tone_mv | Wall time |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 69.69 dB | 69.68 dB | 0.01 dB | 0.036 | 0.53 | 10.6 min |
| ss_1v14_m40c | 58.89 dB | 58.80 dB | 0.09 dB | 0.039 | 1.31 | 12.7 min |
| ff_1v26_85c | 74.24 dB | 73.81 dB | 0.43 dB | 0.033 | 0.36 | 8.5 min |

The model's noisy SNDRs moved by at most 0.10 dB: sndr_db is 64.27, 58.64 and 63.43 dB, sndr_gain2_db 60.00, 58.21 and 58.28 dB and sndr_gain4_db 54.36, 56.14 and 52.60 dB at tt, ss and ff. The runs on 6638d09 took 10.8, 12.8 and 7.7 min. The tt and ss runs ran together in both cases, and the ff run on 7209bdd ran beside a scratch transient of the whole circuit.

## What is left at ff

The 0.43 dB left at ff is not in the tracking through the source. A scratch transient of the whole circuit at ff with the source resistors at 1 mOhm gave 82.59 dB, and the model with no source resistance 83.23 dB. Between the two source resistances, the term of the held values in x^2 dx/dt, which a delay that changes with the level makes, grew by 380 uV on the transistors and 384 uV on the model. The rest is in the hold. On the transistors, the held values less the static transfer applied to the charge sampled when S1 opens leave 24 to 29 uV of that term at either source resistance, which the model, whose hold depends on the sample alone, does not make. A dependence on the previous held value, such as the memory of the output short (see the note on the output short's memory), or on the input's slope at the sample would make it. This has not been traced further.

agree_tone_mv is mostly a constant lag of the transistors behind the model: 48 ps at ff, 68 ps at tt and 151 ps at ss, from the phases of the sines fitted to the records of the runs on 7209bdd. At ff the charge on the summing nodes stops following the input when ph1e falls through about 1.0 V, 23 ps before the mid-supply crossing from which the model counts SAMPLE_DELAY. A lag moves no SNDR, and the model keeps its sampling instant.
