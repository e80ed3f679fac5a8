# Body current share of the over-range clamps

The dtmos bench gave body_pct = 2.1e5 % at tt_1v20_27c, 4.7e4 % at ss_1v14_m40c and 7.1e5 % at ff_1v26_85c against the 1 % limit. Every one of these comes from the two over-range clamps. The inputs, the cascodes and the bias replica stay at 2.6e-4 % or below at every corner.

Each clamp is a DTMOS PMOS from an output to VSS with its gate and n-well on VBPC. The tied body lowers its threshold, so it takes the whole fold-source current before the cascode's source-gate voltage reaches 0.45 V when an output is driven into the rail. In every in-range hold its source, the output, sits below VBPC, so the clamp is off and its source junction is reverse-biased. The bench divides the junction's reverse leakage, about 0.35 pA, by a drain current of about 0.1 fA, which gives the large share.

The measurement follows the row as written, every DTMOS device at the end of every in-range hold, and is not changed. The fix belongs in the clamp: a clamp that is not DTMOS (an n-well at its source or at VDD) needs a gate reference below VBPC to turn on in time, and that reference must keep it off at full scale at ff, 85 C, where VBPC is only 0.10 V below the top of the swing. The row stays on the pending list with its figure.
