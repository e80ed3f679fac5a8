# DTMOS input forward bias after a hold at the rails

The dtmos bench at ss_1v14_m40c gave vsg_max_v = 0.486 V against the 0.45 V limit, on the schematic with the first sampling network. The peak was on a PMOS input, 2 ns after the rising CLK edge that ends a hold with the input at a rail (INP at VDD and INN at VSS, then the reverse).

When the sample phase starts, S2 connects the bottom plate to an input that has moved by the whole supply, and the bottom plate swung through 500 Ohm and S2 within about a nanosecond. S1 (10u/20u, about 2.7 kOhm at ss, -40 C) closed at the same time and could not hold the summing node at VCMI, so the summing node followed the bottom plate through Cs. The input gate on that side fell while the PMOS tail node, held by its own capacitance, stayed where it was, and the source-gate voltage of the DTMOS input rose.

The kick is now stopped at its source. S2 is driven by a sample buffer in the sampling cell whose weak pull-up and pull-down ramp S2 on slowly, so S1, closed by the fast ph1e edge, holds the summing node while the bottom plate moves; S1 is also twice as wide (20u/40u), which alone does little. The strong devices of the buffer still open S2 quickly at the end of ph1, after ph1e has opened S1.

With a 3 ns ramp the dtmos bench first gave 0.417 V at ss_1v14_m40c. That run read each DTMOS finger's source as the netlist named it, and an extracted finger may name its diffusions either way round; once the bench took the higher of the two diffusions, CI on commit e567cc8 gave 0.4255 V, still at the start of the sample phase after a rail hold (that commit also had the slower hold buffer and the sense-node reset, which do not act at that instant). The weak devices of the sample buffer then got l = 1u, which ramps S2 on over about 6 ns at ss, -40 C (10-90%, from a run of the sampling cell alone), and `signoff sim signoff/sampler.toml dtmos --corner ss_1v14_m40c` gave 0.421 V on the extracted core, with the function bench's INL unchanged at 0.042 LSB there; CI on commit dbae0d3 gave the same 0.421 V.
