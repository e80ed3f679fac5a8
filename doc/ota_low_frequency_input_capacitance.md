# Low-frequency input capacitance of the OTA

The model bench found that the static error in hold is twice what the plan's feedback factor gives. The loop gain in hold is 49.4 dB at tt_1v20_27c against an open-loop gain of 58.6 dB, an effective feedback factor of 0.35 where the plan budgeted 0.72, and the whole circuit's static gain error, -0.37 %, agrees with the loop gain.

Runs of the ota_ac deck at tt with the input current read through the 500 Ohm sources show why. The differential input capacitance per side of the extracted core is 1.54 pF at 10 kHz, 0.90 pF at 100 kHz, 0.32 pF at 1 MHz and 0.30 pF at 100 MHz. The schematic gives 1.36, 0.79, 0.26 and 0.25 pF, so the effect is in the devices and not the wiring, and the extracted coupling from each input to either output is below 0.4 fF. The extra capacitance fades as the OTA's open-loop gain falls, which is 847 at 10 kHz and 95 at 1 MHz in the hold loop. The likely path is the input devices' capacitance to the fold nodes, whose swing is larger below the open-loop pole, where the output load's impedance is high; this has not been traced device by device.

In the hold loop the stability deck now reads the OTA's own gain in the loop beside the loop gain. Their ratio, the feedback factor, is 0.35 at 10 kHz and 0.59 at the crossover of 57.5 MHz at tt. Settling and noise see the figure at crossover, and the static error the figure at DC.

No fix is made. The static error is a gain error of -0.29 to -0.45 % over the corners, which no row of the specification bounds and which moves the held-value INL very little (0.094 LSB at tt). The model takes the static error from the loop gain at DC and its slew from the feedback factor at crossover.

With the OTA at 240 uA and its inputs twice as wide, the stability bench on the extracted core gives a feedback factor of 0.22 at 10 kHz and 0.45 at the crossover of 74 MHz at tt_1v20_27c, and the settle bench gives a static gain error of -0.45 % at ss_1v14_m40c and -0.72 % at ff_1v26_85c.
