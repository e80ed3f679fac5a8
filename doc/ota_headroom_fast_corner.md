# Output-branch saturation voltage at the fast corner

The budget asks for a saturation voltage of at most 0.12 V at ss, -40 C and 0.15 V at ff, 85 C in the output branches. At ss_1v14_m40c every output-branch device meets it (fold source 0.098 V, PMOS cascode 0.089 V, NMOS cascode 0.091 V, fold sink 0.110 V, from the PSP vdss value in the ota_ac operating point). At ff_1v26_85c the fold source reaches 0.159 V and the fold sink 0.184 V, so the budget is not met there. The NMOS cascode (0.141 V) and PMOS cascode (0.138 V) meet it.

The cause is the bias current. The weak-inversion reference is proportional to absolute temperature over resistance, and the OTA draws 354 uA at ff_1v26_85c against 240 uA at tt_1v20_27c. The fold sinks also run at twice the current density of the first 80 um version (see the note on their gate capacitance). At 1.26 V the fold sinks still have 0.22 V and the fold sources 0.19 V, and the gain with the outputs at VCMO +/- 0.25 V is 55.9 dB on the extracted core (ota_ac). The ff, 85 C, 1.14 V crossing, where the headroom is 0.12 V smaller, was not run.

These figures hold for the OTA at 240 uA, whose devices were all widened with the current. In the ota_ac operating point on the schematic at ff_1v26_85c the fold source's saturation voltage is 0.159 V and the fold sink's 0.184 V, as before.
