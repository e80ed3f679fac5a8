# DTMOS input forward bias after a hold at the rails

The dtmos bench at ss_1v14_m40c gave vsg_max_v = 0.486 V against the 0.45 V limit. At tt_1v20_27c it gave 0.426 V and at ff_1v26_85c 0.400 V. The peak is on a PMOS input, 2 ns after the rising CLK edge that ends a hold with the input at a rail (INP at VDD and INN at VSS, then the reverse). The over-range clamps keep the cascodes at 0.429 V in the same run, so the clamps work.

When the sample phase starts, S2 connects the bottom plate to an input that has moved by the whole supply, and the bottom plate swings through 500 Ohm and S2 within about a nanosecond. S1 closes at the same time and has to pull the summing node back to VCMI, but until it does, the summing node follows the bottom plate through Cs. The input gate on that side falls while the PMOS tail node, held by its own capacitance, stays where it was, so the source-gate voltage of the DTMOS input rises. With an in-range input the bottom plate moves by at most 0.5 V.

This is not fixed yet. Candidates are closing S1 ahead of S2 at the start of the sample phase and making S1 stronger, which keeps the summing node near VCMI while the bottom plate moves, or slowing the S2 turn-on as S3's is slowed. The row stays on the pending list with its figure.
