# DTMOS cascodes in the rail hold at gain 4

In the scratch deck of the note on the rail-hold clamps (gain-4 hold from 0.25 pF units, samples at the rails), the DTMOS cascode on the side whose output rises reaches 0.450 V at ss_1v14_m40c on the schematic and 0.462 V on the extracted core, against the specification's 0.45 V. The figures at tt_1v20_27c are 0.386 and 0.398 V, and at ff_1v26_85c 0.312 and 0.325 V. At gain 1 the dtmos bench gives 0.394 V for the cascodes over its over-range holds at ss_1v14_m40c, and the old core gave 0.435 V at ss in the gain-4 deck.

The peak falls about 28 ns into the hold, when the output has overshot to 1.10 V before the over-range clamp takes it back to about 0.9 V. In the rail hold the cascode carries the whole fold-source current (Vsg 0.40 V at ss, -40 C), and once the output passes about 1.0 V the cascode leaves saturation and its source follows the output. The over-range sensor trips at VBPC + 0.39 V at ss, only 20 mV above the cascode's source in normal operation, and its sense node needs about 0.45 V to turn the shunt on, which it reaches only when the sensor has about 0.45 V of overdrive. At twice the current the output rises twice as fast as before, so the same delay gives a larger overshoot, and the extracted core adds the longer sense wiring.

Sizes tried on the schematic at ss_1v14_m40c, each a scratch run of the same deck:

| Change | Cascode peak | Cost |
|---|---|---|
| none (sensor 20u/0.25u, load 0.5u/1u, shunt 8u/0.13u) | 0.450 V | |
| shunt 4u/0.13u | 0.449 V | half the pull-down |
| load 0.5u/2u or 0.5u/4u | no change | |
| sensor 30u/0.5u | 0.448 V | |
| sensor 60u/1u | 0.448 V | the ota_ac deck at ff gave 4.7 dB with the outputs at VCMO +/- 0.25 V |
| sensor 40u/0.25u | 0.445 V | 0.5 dB less gain at VCMO +/- 0.25 V at ff |
| sensor 40u/0.5u | 0.445 V | |
| sensor 40u/0.5u and shunt 4u/0.13u | 0.444 V | |

None gives margin, and a wider sensor draws more from the output in range at ff, where it lowers the gain at full scale. The sizes stay as they were. A trip that sits lower at ss without moving at ff needs a reference other than VBPC, whose offset to the plain PMOS threshold runs the wrong way over the corners. This stays open for the rail holds at gains 2 and 4. The dtmos bench with rail and over-range holds at gains 2 and 4, run on the integration of this core with the four-unit sampling network (commit 56c6dab with the bias-line nodeset of the stability bench), gave vsg_max_v = 0.427 V at ss_1v14_m40c and 0.317 V at ff_1v26_85c, so the real network drives the cascodes less hard than the scratch deck; its largest figure at ss is a cascode during a full-scale step at gain 1.
