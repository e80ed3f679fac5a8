# Operating point of the clock generator

The whole-circuit benches stopped at ss_1v14_m40c with 'timestep too small' in the operating point, after gmin and source stepping had failed. A deck with the clock generator alone, EN low and CLK high, failed the same way, and one with the sequencer alone converged.

Two things were found. With CLK low at time zero, the clock gate sg13g2_lgcp_1, which acts on the inverted clock, is opaque and holds a state with no unique DC solution. At ff_1v26_85c such a start converged with the gate open instead, and the phases then sat in ph2 until the first CLK high, drawing 2.3 uA over the first 250 ns. With CLK high at time zero the gate is transparent, but the non-overlap latch, whose loop runs through four delay cells, still did not converge at ss, -40 C.

A real macro is driven through this state by its first clock edges, so the fix is in the benches. Every bench starts the clock high, and benches/harness.spice gives the non-overlap latch a start in its power-down state with a .nodeset on REQ1, REQ2, START1B, START2B, DONE1 and DONE2 of the clock generator. The operating point then converged at ss_1v14_m40c in the clock generator alone.

The whole circuit still failed at ss_1v14_m40c, and so did the bench environment without the macro. The capacitor of each ADC load sits behind a switch that is open while CLK is high, so at time zero its node has no DC path but junction leakage, which is almost nothing at -40 C. A 10 GOhm leak from that node to ground in the bench's ADC load gives the operating point a solution; it moves the held value by at most 20 uV in a clock period. With both changes the operating point of the settle bench converged at ss_1v14_m40c.
