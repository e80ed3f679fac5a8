# Run time of the model bench

The model bench was the longest bench of CI. Carried over to the four-unit sampling network, with the gain-2 and gain-4 noise runs and tones added, it ran its tone near Nyquist and its ramp on the transistors as two runs at reltol 1e-4 with a 1 ns largest step, the tone beside the block runs and the ramp after them, and then three model tones of 4096 samples one after another on the model's 0.1 ns step. At tt_1v20_27c on commit 0535177 it did not finish within the 25 minutes of its configuration entry: the tone took 15.0 min for 7.9 us, the ramp 10.8 min for 6.1 us after 5.2 min of block runs, and each model tone about 2.4 min. Every figure but sndr_gain4_db was printed before the time-out.

Three changes cut it, each run once at tt_1v20_27c with the others' figures as reference. The figures that must not move are agree_mv, agree_tone_mv and the tone's distortion-only SNDRs, by less than a tenth of their margins: 0.086 mV for agree_mv and 0.051 mV for agree_tone_mv against 1 mV, and 0.063 dB for the SNDRs against the 1 dB of model_tone_agreement.

| Run | Commit | agree_mv | agree_tone_mv | Transistors | Model | Difference |
|---|---|---|---|---|---|---|
| reltol 1e-4, 1 ns, two runs | 0535177 | 0.144 | 0.488 | 69.91 dB | 69.55 dB | 0.37 dB |
| reltol 1e-3, 2 ns | 8dbfc20 | 0.134 | 0.557 | 69.84 dB | 69.55 dB | 0.29 dB |
| reltol 1e-3, trtol=3, 2 ns | 23c1f76 | 0.143 | 0.503 | 69.94 dB | 69.55 dB | 0.39 dB |
| the same, one run, tone first | ff97605 | 0.157 | 0.503 | 69.96 dB | 69.55 dB | 0.42 dB |

Reltol 1e-3 with the default trtol moved agree_tone_mv by 0.069 mV and the SNDR difference by 0.079 dB, both beyond a tenth of their margins. The transistors' held values over the tone moved by up to 40 uV, but the phase edges moved more: ph1e fell 16 ps later and ph2 rose 47 ps later, and the model, which takes its sampling instant from ph1e, moved by up to 99 uV. With trtol=3 the edges stayed within 7 ps and 21 ps and every figure within its tenth. Scratch runs of the tone deck alone at tt gave these times for 7.9 us: 15.0 min at reltol 1e-4, 6.4 min at reltol 1e-3, 8.1 min with trtol=3, 10.1 min with trtol=1 and 8.9 min at reltol 3e-4. KLU as the solver made the run 10 % slower and failed its Newton operating point. Breakpoints forced around each sampling edge at reltol 1e-3 moved the held values further from reltol 1e-4 than none.

The model's three long tones now run at once on a 1 ns step (see the note on samples between the model's time steps), which moved sndr_db, sndr_gain2_db and sndr_gain4_db by at most 0.01 dB and takes about 20 s in all.

| Run | Wall time at tt_1v20_27c |
|---|---|
| commit 0535177, before the changes | over 25 min (timed out) |
| commit ff97605 | 11.9 min |

The times are `signoff sim` runs of the bench alone on this machine's shared cores, with other work beside them. The transient of the whole circuit over 12.1 us is the bench's critical path, at 11.6 min, with the block runs beside it for the first 4.6 min. The 6 minutes aimed at are not met. The whole circuit spends most of its time evaluating devices, and the tone and the ramp need 53 holds after a wake-up of 1.5 us.

The transistor run then became the critical path of CI's sign-off twice, once in the model bench at each corner and once in the planted fault of the swapped sampling phases, which runs the model bench at tt_1v20_27c after the other benches. The tone and the ramp now run as three decks side by side: the first and the last 16 samples of the tone, each after its own wake-up, the second half's tone leading by 16 periods through the source's phase, and the ramp from the first hold after READY. This spends one wake-up more per corner for a critical path of about 5.9 us instead of 12.1 us. Both are `signoff sim` runs of the bench at tt_1v20_27c with other work beside it, the first before the upper fold clamps:

| Run | Commit | agree_mv | agree_tone_mv | Transistors | Model | Difference | Wall time |
|---|---|---|---|---|---|---|---|
| one transistor run | 63e66ae | 0.081 | not kept | not kept | not kept | 0.094 dB | 12 min 28 s |
| tone and ramp side by side | 6638d09 | 0.077 | 0.529 | 69.69 dB | 69.60 dB | 0.094 dB | 7 min 36 s |
| two halves of the tone and the ramp | 2c39efc | 0.066 | 0.537 | 69.63 dB | 69.63 dB | 0.001 dB | 5 min 23 s |

The ramp now follows the wake-up rather than the tone, which moved agree_mv by 0.01 mV.
