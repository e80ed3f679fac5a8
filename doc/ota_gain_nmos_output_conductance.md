# OTA gain limited by the NMOS output conductance

The first cut of the OTA gave a differential DC gain of 51.8 dB at tt, 1.2 V, 27 C in a scratch run with ideal bias currents and the outputs held at VCMO by a DC servo. It used 0.5 um NMOS fold sinks and 0.25 um NMOS cascodes, and the gain needed at the output common mode is 60 dB (55 dB is the specification's limit).

The low-side output resistance set the gain. The sg13_lv_nmos output conductance barely falls with channel length: at 10 uA and 0.3 V drain-source voltage its intrinsic gain gm/gds is 12 at l=0.13u, 20 at l=0.5u and 29 at l=2u, against 40 to 60 for the PMOS at l=0.25u to 1u. The fold sink sits at about 0.16 V, close to its saturation voltage, where its conductance is highest. Estimated from the device conductances, the PMOS side, with its DTMOS cascode, had about five times the output resistance of the NMOS side.

The fold sinks were lengthened to l=2u (w=40u) and the NMOS cascodes to l=1u (w=40u). The ota_ac bench now gives 58.6 dB at tt_1v20_27c, 59.5 dB at ss_1v14_m40c and 58.2 dB at ff_1v26_85c, and 56.5, 58.2 and 54.1 dB with the outputs at VCMO +/- 0.25 V. In a scratch run with 3 um sinks, cascodes of l=1.5u gave 59.3 dB at tt but moved the pole at the low fold node towards the hold crossover, and the hold phase margin at ss, -40 C fell to 63 deg. The 3 um sinks themselves gave 0.6 dB more than the present ones but loaded VCMFB too heavily (see the note on the fold-sink gate capacitance). The 60 dB aim is not reached at any corner, and 58.6 dB at tt is the best figure of this cut.

The OTA now runs at 240 uA at tt with every device twice as wide, so the current densities and the gain are unchanged. On the extracted core the ota_ac bench gives 58.6 dB at tt_1v20_27c, 59.5 dB at ss_1v14_m40c and 58.0 dB at ff_1v26_85c, and 57.3, 58.3 and 55.9 dB with the outputs at VCMO +/- 0.25 V. The aim of 66 dB, which would halve the static error at a hold gain of 4, is not reached at any corner. In scratch runs on the schematic, NMOS cascodes at the same W/L but longer gave 59.8 dB at tt and 61.0 dB at ss with l=1.5u (120u), and 60.4 and 61.7 dB with l=2u (160u). Their larger gate capacitance on the lower fold nodes cut the hold phase margin at ss_1v14_m40c in the stability deck on the flattened schematic from 69.8 deg to 64.7 deg and 59.5 deg, so the cascodes stay at l=1u. Both the fold sinks and the fold sources sit within 10 to 30 mV of their saturation voltage at ss and ff, and the output swing leaves no room to raise them, so the cascodes alone cannot give the 7 dB that are missing.

The tails are now widened more than the fold sources (see the note on the settling at a hold gain of 4), so the output branches carry 28 uA at tt instead of 34 uA, and the output resistance of both cascoded branches rises with it. The ota_ac bench on the extracted core of commit 0f46c23 gives 60.4 dB at tt_1v20_27c, 61.5 dB at ss_1v14_m40c and 59.6 dB at ff_1v26_85c, and 59.2, 60.6 and 57.1 dB with the outputs at VCMO +/- 0.25 V. The gain bench's static error, worst of gains 2 and 4, fell from 2.72 % to 2.51 % at ff_1v26_85c and from 2.24 % to 2.03 % at tt_1v20_27c. The same lower branch current lowers the fold poles against a crossover that rose with the tails, and the stability bench gives a hold phase margin of 63.9 deg at ss_1v14_m40c, against 68.4 deg before. A scratch copy of that core with NMOS cascodes of 120u/1.5u (12 fingers of 10 um, layout redrawn) gave 61.3, 62.4 and 60.4 dB in ota_ac at tt, ss and ff, 57.4 dB at ff with the outputs at VCMO +/- 0.25 V, and a hold phase margin of 60.8 deg at ss_1v14_m40c. That leaves under 1 deg against the specification's 60 deg for 0.8 dB, so the cascodes stay at l=1u.
