# Power-down current of the logic

The power budget gives the logic 0.4 uA of the 2 uA power-down limit at ff, 1.26 V, 85 C. The sequencer's gate netlist and the clock generator together draw about twice that. The figures below come from a scratch bench (build/scratch_clocking/pdcurrent.sp) run with signoff sim at ff_1v26_85c, in which each block has its own supply, PD is high and CLK runs at 5 MHz from two kit inverters on the bench supply, averaged from 300 ns to 700 ns. A second copy of each block with CLK held low gives the leakage alone.

| Block | CLK running | CLK held low |
|---|---|---|
| sequencer | 0.41 uA | 0.16 uA |
| clock generator | 0.38 uA | 0.26 uA |
| sum | 0.79 uA | 0.42 uA |

Leakage alone uses the whole logic budget. The kit cells are all of one threshold, and a single operating point at ff_1v26_85c puts an sg13g2_inv_1 at 1.4 nA with its input low and 4.4 nA with its input high, an sg13g2_dfrbpq_1 at 19 nA and an sg13g2_dlygate4sd3_1 at 12 nA. The six flops of the sequencer then leak 0.11 uA. In the clock generator the phase drivers leak most, since PH1B and PH2 rest low with the PMOS of their drivers off, and the six delay gates of the non-overlap and ph1e paths leak about 0.07 uA. The clock generator's drivers were cut from inv_16 and inv_8 to inv_8 and inv_4, which lowered its leakage from 0.33 uA to 0.26 uA, and the PH1B edge at the sampling switches is still 0.12 ns to 0.19 ns (10-90%).

The clock adds 0.25 uA in the sequencer, from the two synchroniser flops and the clock input of its clock gate, which agrees with the architecture's power-down budget of about 0.12 uA per clocked flop. It adds 0.12 uA in the clock generator, whose input inverter and clock gate keep toggling while EN is low.

The 2 uA limit is not yet at risk from the logic alone. With the OTA at 0.6 uA, the bias at 0.3 uA and the sampling cell's own 0.01 uA, the macro would draw about 1.7 uA. The clock generator's share of the switching could be removed by gating its input inverter with EN (a NOR of CLK and the inverse of EN in place of the inverter), which leaves the clock gate's latch transparent and closed in power-down. This changes the clock gating of the architecture and is not built.
