# Rail-hold clamps on the lower fold nodes

At a hold gain of 4 the one flipped quarter capacitor cannot take the charge of a sample at the rails (INP at VDD and INN at VSS, or the reverse). The outputs go to the rails, the summing nodes move about 0.55 V apart and the whole P tail steers into one DTMOS input. Its fold sink takes less than the tail, and less still once the CMFB lowers the sink gates as the output common mode falls, so the lower fold node and the tail node rise until the tail source leaves saturation and the input's source junction is forward-biased.

The case was run in a scratch deck outside the repository: the OTA core with the bias, a gain-4 hold built from 0.25 pF cap_cmim units and the tgate cell (four units per side, only one flipped, the other bottom plates on VCMO), the clock generator, and a mid-scale hold, both rail holds and two in-range holds after a CMFB-reset cycle. On the widened schematic without a clamp the steered input reached 0.61 V at tt_1v20_27c, 0.48 V at ss_1v14_m40c and 0.61 V at ff_1v26_85c, with its drain within 10 mV of the tail node. At ff, 85 C the clamp has to take 46 to 55 uA.

Four clamps were tried in the same deck at ff_1v26_85c, where the fold node sits highest (0.22 V) and the tail node lowest (0.49 V) in the rail hold:

| Clamp on each lower fold node | Largest input Vsg | Fold node in the rail hold | Input Vsd against its saturation voltage |
|---|---|---|---|
| PMOS 10u to 40u/0.13u to VSS, gate on VSS, n-well on VDD | 0.31 to 0.35 V | 0.43 to 0.51 V | 0.04 to 0.08 V against 0.16 V |
| NMOS shunt 8u/0.13u gated by the over-range clamp's sense node | 0.44 V | 0.30 V | 0.20 V against 0.15 V |
| sensor, load and NMOS shunt of its own, sensor gate on VSS | 0.30 to 0.31 V | 0.35 to 0.41 V | 0.10 to 0.14 V against 0.15 V |
| PMOS 40u/0.15u to VSS, gate on the other fold node, n-well on VBN | 0.30 V | 0.33 V | 0.17 V against 0.15 V |

The body effect of a well on VDD holds the first clamp's threshold too high. The shared sense node acts only once the output reaches the over-range trip, about 10 ns after the input has left saturation. The third has too little loop gain at ff. The last was kept (MFOLDCLAMPP and MFOLDCLAMPN). While the two fold nodes sit level its source-gate voltage is near zero, and in a rail hold the far fold node falls to VSS, so it turns on by its own threshold. Its well sits on VBN, which is at or above the fold nodes in range and reaches a port, so that the top level can carry its capacitance estimate. A well on its own source gave the same figures but would leave the estimate on an internal node.

With the clamps, the same deck gives:

| Corner | Largest input Vsg, schematic | Largest input Vsg, extracted core | Input Vsd against saturation voltage, schematic | Clamp current in the rail hold | Clamp current in range |
|---|---|---|---|---|---|
| tt_1v20_27c | 0.365 V | 0.360 V | 0.18 V against 0.13 V | 27 uA | 0.3 nA |
| ss_1v14_m40c | 0.419 V | 0.416 V | 0.23 V against 0.10 V | 2.6 uA | below 1 pA |
| ff_1v26_85c | 0.303 V | 0.302 V | 0.16 V against 0.15 V | 55 uA | 52 nA |

The in-range current is at the end of a full-scale hold at gain 4, against a fold-sink current of 105 uA at ff. The clamps cost 0.16 dB of DC gain at ff_1v26_85c in the ota_ac deck on the schematic and nothing at tt and ss. At gain 1 the dtmos bench on the extracted core now gives vsg_max_v = 0.318 V at ff_1v26_85c, where the rail hold had reached 0.434 V before, and 0.428 V at ss_1v14_m40c.

The dtmos bench reports the over-range clamps' current at the end of in-range holds, but not these clamps'; their figures above come from the scratch deck.
