# Clamp current at full scale and the VBPC replica

The over-range clamps are DTMOS devices from each output to VSS with their gate and n-well on VBPC. The first VBPC replica set the upper fold nodes near 1.0 V at every corner. At ff, 1.26 V, 85 C that left 0.26 V across the fold sources and put VBPC at 0.78 V, only 0.10 V below the top of the output swing (VCMO + 0.25 V = 0.88 V). In a scratch run at ff the clamp on the high output then drew about 0.2 uA at full scale (estimated from its source-gate voltage), and its transconductance cut the gain with the outputs at VCMO +/- 0.25 V to 44 dB.

The fold-source drain voltage should follow the fold source's saturation voltage, which rises from 0.10 V at ss, -40 C to 0.16 V at ff, 85 C. MREPLICATOP, the normal PMOS whose gate is VBPC, was widened from 3u/1u to 4u/0.5u, so that its source-gate voltage exceeds the DTMOS cascode's by about the fold-source saturation voltage at each corner. The fold nodes now sit 0.12 V below VDD at ss_1v14_m40c, 0.16 V at tt_1v20_27c and 0.19 V at ff_1v26_85c. At full scale the clamp takes 0.6 nA at ss, 9 nA at tt and 41 nA at ff, and the ota_ac bench gives 54.1 dB at ff with the outputs at VCMO +/- 0.25 V.

With the OTA inputs tied to the rails (both polarities, VCMFB at VBCM) the clamp takes the whole fold-source current, 21.5 uA at ss, 35 uA at tt and 51 uA at ff, and the cascode source-gate voltage stays at 0.421 V, 0.368 V and 0.311 V. In a scratch run with the clamps removed it reached 0.484 V at ss.

The DTMOS clamps described here were later replaced by sense-and-shunt clamps that are not DTMOS; the note on the body current share of the over-range clamps gives the reason and their figures. The VBPC replica above is unchanged.
