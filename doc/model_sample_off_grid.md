# Samples between the model's time steps

The model updates its state every STEP (0.1 ns by default) and at each clock event, and its testbench moves the inputs half a step before each point of that grid to the level of the point. The model read the inputs as they stood at every update, so an update between grid points, such as the sample SAMPLE_DELAY after the clock's fall, took the next point's level as the level at that instant. In scratch runs of the model alone over 512 samples of the full-scale tone near Nyquist at the tt figures, a step of 0.5 ns moved the held values by up to 396 uV against a step of 0.1 ns and the distortion-only SNDR by 0.8 dB, and a step of 1 ns by 1.2 mV. The same error, at most the input's slope times 0.1 ns, sat in every held value at the usual step.

The model now reads its inputs at the grid points alone and, between them, extrapolates each along the slope of the last step, so a sample off the grid sees the input at its own instant within the input's curvature over one step. In the same scratch runs the held values then moved by at most 13 uV at a step of 0.5 ns and 19 uV at 1 ns against 0.1 ns, and the SNDR by less than 0.05 dB. The model bench runs its long tones on a 1 ns step, which gave SNDRs within 0.01 dB of the 0.1 ns step at gains 1, 2 and 4 with the parameters of its tt run on commit 0535177.
