# Body current share of the over-range clamps

The dtmos bench gave body_pct = 2.1e5 % at tt_1v20_27c, 4.7e4 % at ss_1v14_m40c and 7.1e5 % at ff_1v26_85c against the 1 % limit, on the schematic with the first clamps. Every one of these came from the two over-range clamps. The inputs, the cascodes and the bias replica stayed at 2.6e-4 % or below at every corner.

Each clamp was a DTMOS PMOS from an output to VSS with its gate and n-well on VBPC. In every in-range hold its source, the output, sat below VBPC, so the clamp was off and its source junction reverse-biased. The bench divided the junction's reverse leakage, about 0.35 pA, by a drain current of about 0.1 fA. The measurement follows the row as written, every device whose gate and body share a net, and was not changed.

The clamp is no longer DTMOS. On each side a plain PMOS sensor (20u/0.25u, four fingers) has its source and n-well on the output and its gate on VBPC, and feeds a sense node loaded by an NMOS of about 0.25 uA on VBN. Once the output rises past VBPC by about a threshold, the sensor's current passes the load and the sense node turns on an NMOS shunt (4u/0.13u, 8u/0.13u since the OTA runs at 240 uA) from the output to VSS, which takes the fold-source current. The sensor's threshold does not move with its body, so the trip point is sharp, and since its body is its source it has no body share. The dtmos bench now prints how much the clamps draw at the end of every in-range hold (inrange_clamp_na) and the cascodes' largest source-gate voltage during over-range holds (overrange_cascode_vsg_v).

With the extracted OTA core, the CI run on commit dbae0d3 gave body_pct = 2.5e-4 % at tt_1v20_27c, 5.3e-7 % at ss_1v14_m40c and 0.0073 % at ff_1v26_85c, now on the DTMOS inputs and cascodes. The cascodes stayed at 0.392 V at most over the over-range and rail holds at ss_1v14_m40c, and the clamps drew at most 48 nA at the end of an in-range hold at ff_1v26_85c (140 nA at the crossing ff_1v14_85c).
