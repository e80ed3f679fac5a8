# DTMOS input forward bias after a hold at the rails

The dtmos bench at ss_1v14_m40c gave vsg_max_v = 0.486 V against the 0.45 V limit, on the schematic with the first sampling network. The peak was on a PMOS input, 2 ns after the rising CLK edge that ends a hold with the input at a rail (INP at VDD and INN at VSS, then the reverse).

When the sample phase starts, S2 connects the bottom plate to an input that has moved by the whole supply, and the bottom plate swung through 500 Ohm and S2 within about a nanosecond. S1 (10u/20u, about 2.7 kOhm at ss, -40 C) closed at the same time and could not hold the summing node at VCMI, so the summing node followed the bottom plate through Cs. The input gate on that side fell while the PMOS tail node, held by its own capacitance, stayed where it was, and the source-gate voltage of the DTMOS input rose.

The kick is now stopped at its source. S1 is twice as wide (20u/40u, about 1.2 kOhm at ss, -40 C), and S2 is driven by a sample buffer in the sampling cell whose weak pull-up and pull-down ramp S2 on over about 3 ns, so S1, closed by the fast ph1e edge, holds the summing node while the bottom plate moves. The strong devices of the buffer still open S2 within about 60 ps of ph1 falling, after ph1e has opened S1. With these changes and the extracted OTA core, `signoff sim signoff/sampler.toml dtmos --corner ss_1v14_m40c` gave vsg_max_v = 0.417 V, within the 30 mV margin of the plan.
