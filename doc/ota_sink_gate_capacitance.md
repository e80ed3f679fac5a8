# Fold-sink gate capacitance on VCMFB

With fold sinks of w=80u and l=3u, each sink presented 1.25 pF of gate capacitance at ss, -40 C, so VCMFB carried about 2.7 pF with the sense capacitors. Two faults followed. The stability bench gave a common-mode loop gain of only 2.6 to 7.3 dB at 10 kHz over the three corners, because the 100 fF sense capacitors divide the output common mode by about 14 onto VCMFB. And in reset, VCMFB is charged from VBCM, whose replica branch delivers 1.6 uA at ss_1v14_m40c, so VBCM was still 8% below its final value 390 ns after enable in the bias_start bench.

The sinks are now w=40u and l=2u, 80 um2 each, which keeps them above the 20 um2 needed for offset. Their gate capacitance is 0.45 pF each at ss. The common-mode loop gain at 10 kHz is now 11.5 dB at tt_1v20_27c, 13.9 dB at ss_1v14_m40c and 9.6 dB at ff_1v26_85c, with a common-mode phase margin of 105 to 113 deg. The DC gain lost 0.6 dB at tt (58.6 dB).

The VBCM replica was re-sized with the sinks. Its sink is one 2.5 um finger at l=2u, and its PMOS source was trimmed to w=3.5u, because the narrow finger carries more current per width than the 5 um fingers of the OTA sink. The difference between the VCMFB that the OTA needs and VBCM is now -1.2 mV at tt, -4.3 mV at ss and +0.3 mV at ff (ota_ac, vcmfb_offset_mv), against -16 mV before the trim. This difference appears as an offset of the output common mode.

With the OTA at 240 uA the sinks are w=80u and l=2u, at the same current density, so each presents about 0.9 pF at ss, -40 C and VCMFB carries about twice the gate capacitance above. The stability bench on the extracted core gives a common-mode loop gain at 10 kHz of 7.6 dB at tt_1v20_27c, 10.0 dB at ss_1v14_m40c and 5.7 dB at ff_1v26_85c, with a common-mode phase margin of 115.1, 113.1 and 121.5 deg. The VBCM replica needed no change, since its density still matches the sinks' (vcmfb_offset_mv -1.3 mV at tt, -4.3 mV at ss and +0.2 mV at ff in the ota_ac bench on the extracted core).
