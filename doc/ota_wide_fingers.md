# Finger width of the DTMOS devices

A first over-range clamp of w=100u with ng=4 (25 um fingers) carried about a tenth of the current of the same width in 5 um fingers at ss, -40 C in a scratch device sweep (0.24 uA against 6.2 uA at a source-gate voltage of 0.35 V). Fingers of 5 um and 10 um gave the same current per width. The same effect on the NMOS made a fold sink with 10 um fingers carry more current than its 5 um replica in the bias, which first showed up as a 25 mV error between VBCM and the VCMFB the OTA needed.

Every device in the OTA and in the bias now uses fingers of at most 10 um, and the OTA's current sources and their bias diodes use fingers of 4.5 to 5 um. The layout must keep these finger widths.
