# Bias start with the widened OTA

With the OTA widened for the hold gain, its current sources put about 2.4 pF of gate on VBP, and the bias_start bench gave start_ns = 498.6 ns at ss_1v14_m40c on commit 81605f9 (with the 8u replica top device and 0.25 pF across the replica cascode), against the specification's 500 ns and 288 ns on the narrower OTA. In scratch copies of the deck on that commit the reference current reached 99.8 % of its final value after 300 ns, then overshot to 101 % while the OTA's current was still rising (44 % of its final value 300 ns after the enable and all of it after 500 ns), and entered the 1 % band only at 497 ns. The replica top device at its old 4u gave 542 ns.

| Scratch change at ss_1v14_m40c | start_ns | Bias current |
|---|---|---|
| none | 498.6 ns | 17.7 uA |
| without the 0.25 pF across the replica | 497.1 ns | 17.7 uA |
| replica twice as wide, same density | 531.6 ns | 19.4 uA |
| reference core and resistor twice as wide | 430.6 ns | 29.7 uA |
| both | 377.6 ns | 31.5 uA |

The bias cell now has both: the reference's mirror, diodes and wide device twice as wide with the rppd resistor at half its value, about 20 uA at tt at the same current density, and the VBPC replica twice as wide at its old density, so that the OTA's bias voltages do not move. On commit ca76a34 bias_start gives 377.6 ns at ss_1v14_m40c, 210.7 ns at tt_1v20_27c and 157.5 ns at ff_1v26_85c, the bias draws 50.8 uA at tt against 28.3 uA, and the function bench's active power at tt is 419.8 uW against 398.1 uW. The stronger replica also holds VBPC better in the gain-4 rail hold: the dtmos bench at ss_1v14_m40c gives vsg_max_v = 0.437 V against 0.442 V. The power-down current at ff_1v26_85c rose with the wider devices' leakage to 1.93 uA against 1.89 uA (wakeup bench), against the specification's 2 uA.
