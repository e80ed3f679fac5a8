# Non-overlap of the clock phases at the fast corner

The first cut of the clock generator closed its non-overlap latch through one sg13g2_dlygate4sd2_1 in each feedback path, from PH1B to the ph2 NAND and from PH2B to the ph1 NAND. The phases bench of the clock generator, which drives the sampling cell and four cmfb-sized switches from CLK through two kit inverters, measured a gap of 0.26 ns from the end of ph1 to the start of ph2 at ff_1v26_85c and 0.33 ns at tt_1v20_27c. The gap is taken between the later of the two complements that end a phase and the earlier of the two that start the next, each at half the supply, so the skew of the complements counts against it. The required minimum is 0.5 ns at the fast corner.

The feedback delay was too short, because the sd2 delay gate and the latch and buffer stages behind it add up to only about four gate delays at ff, 85 C. One sg13g2_dlygate4sd3_1 in place of the sd2 raised the gaps to 0.42 ns and 0.45 ns at ff_1v26_85c, still short.

Each feedback path now runs through two sg13g2_dlygate4sd3_1 in series. The same bench then gives the following gaps.

| Corner | ph1 end to ph2 start | ph2 end to ph1 start |
|---|---|---|
| tt_1v20_27c | 0.92 ns | 0.83 ns |
| ss_1v14_m40c | 1.09 ns | 0.96 ns |
| ff_1v26_85c | 0.81 ns | 0.74 ns |

The gap from the end of ph2 includes the fall of the S3 hold signal inside the sampling cell. The largest gap, 1.09 ns at the slow corner, stays well below the 3 ns maximum.
