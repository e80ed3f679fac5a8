# Finger width of the OTA devices

A first over-range clamp of w=100u with ng=4 (25 um fingers) carried about a tenth of the current of the same width in 5 um fingers at ss, -40 C in a scratch device sweep (0.24 uA against 6.2 uA at a source-gate voltage of 0.35 V). Fingers of 5 um and 10 um gave the same current per width. The same effect on the NMOS made a fold sink with 10 um fingers carry more current than its 5 um replica in the bias, which first showed up as a 25 mV error between VBCM and the VCMFB the OTA needed.

A later scratch sweep at a fixed gate voltage (0.35 V to 0.5 V, drain at 0.2 V from the source) gave the current per width of 10 um fingers against narrower ones:

| Device | tt_1v20_27c | ss_1v14_m40c | ff_1v26_85c |
|---|---|---|---|
| sg13_lv_nmos l=0.5u, 10 um against 4.5 um fingers | +21 % | +39 % | +13 % |
| sg13_lv_nmos l=2u, 10 um against 5 um fingers | +14 % | +23 % | +9 % |
| sg13_lv_pmos l=0.5u, 10 um against 4.5 um fingers | -3 % | -3 % | -3 % |

Figures at a gate voltage of 0.45 V. The PMOS shift is the same at every corner, so the P tail and the fold sources use 10 um fingers against the 4.5 um fingers of the VBP diode, and their width absorbs the 3 %. The NMOS shift moves with the corner, so the N tail keeps the 4.5 to 5 um fingers of its VBN diode, and the fold sinks keep the 5 um fingers at the density of the VBCM replica. The NMOS inputs, the NMOS cascodes, the rail-hold clamps and the upper fold clamps carry currents set elsewhere, and use 10 um fingers.

No device in the OTA or the bias uses fingers wider than 10 um. The extracted core had 287 MOS devices, one per finger, against 345 before the current sources, NMOS inputs, NMOS cascodes and clamps moved to 10 um fingers. The two upper fold clamps, three fingers each, bring it to 293. The NMOS inputs at 80u/1u, eight fingers each where they had four at 40u/0.5u, bring it to 301.
