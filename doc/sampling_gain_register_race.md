# Gain register against the end of the hold

The sequencer loads FB1 and FB23 at the rising CLK edge that ends a hold, through its clock gate and a flop, while the clock generator ends ph2 from the same edge through its own clock gate, non-overlap latch and buffers. The sampling network's gated hold buffers combine FB1 and FB23 with PH2, so a change of FB1 or FB23 before ph2 has fallen would open an S3 or close an S5 in the last instant of the hold.

With FB1 and FB23 wired straight from the sequencer to the sampling network, a scratch bring-up deck of the whole sampler at tt_1v20_27c (extracted core, schematic sampling network and clock generator, gate netlist of the sequencer, GAIN changed a quarter into three holds) saw them change only 0.10 ns after PH2 fell, at half the supply. The two paths are of nearly equal depth, so the order was left to chance at every corner.

FB1 and FB23 now reach the sampling network through two kit latches (sg13g2_dlhq_1) that are open while PH1 is high. A new gain passes only once ph1 has started, and the clock generator's non-overlap then lies between the fall of PH2 and any change at the sampling network. In power-down the clock generator rests in ph1, so the latches pass the register's reset value of gain 1. Scratch decks of the whole sampler on commit 4e984a1 changed GAIN before the rising edges at 1.2, 1.4 and 1.6 us (00 to 01, 01 to 10, 10 to 00) and gave the following margins from the fall of PH2 to the change of the register's outputs and of FB1 and FB23 at the sampling network, the smallest over the three edges.

| Corner | Register output | FB1, FB23 at the sampling network |
|---|---|---|
| ff_1v26_85c | 0.04 ns | 1.06 ns |
| tt_1v20_27c | 0.06 ns | 1.25 ns |
| ss_1v14_m40c | 0.08 ns | 1.54 ns |

In the same runs no gated buffer output rose by more than 11 mV in the sample phase after a change of gain.
