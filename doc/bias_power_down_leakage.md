# Bias current in power-down

The budget for the bias in power-down is 0.3 uA at ff, 1.26 V, 85 C. In the bias_start bench at ff_1v26_85c the bias drew 1.01 uA before enable. In power-down VBP is held at VDD and VBN at VSS, so the wide core NMOS MREFERENCEWIDE (72u/0.5u) had the full supply across it with its gate at VSS. The sg13_lv_nmos leaks more at l=0.5u than at l=0.13u (12.8 nA against 1.8 nA per um at ff, 85 C), and this one device leaked about 0.9 uA through the core resistor.

MCOREENABLE, an NMOS of 8u/0.13u gated by EN, now sits between VBP and the drain of MREFERENCEWIDE, so in power-down two off devices share the supply. The same bench gives 76 nA for the bias and 61 nA for the OTA in power-down at ff_1v26_85c. The switch lowered the drain voltage of MREFERENCEWIDE and with it the reference by about 3%, which the core resistor recovers at l=35u instead of 36u.
