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

## Upper fold clamps

With the OTA's tails widened for settling at gain 4 (P tail and fold sources 200u, N tail 120u), the dtmos bench on the extracted core at ss_1v14_m40c (commit 6638d09) gave vsg_max_v = 0.476 V, on the PMOS cascode of the rising output in the gain-4 hold of a rail sample, 22 ns into the hold. Scratch copies of that deck, stopped after this hold, saved the fold nodes and the bias lines. The N input of the falling side takes its whole tail, more than the fold source's share, so the upper fold node of that side fell from 1.02 V to 0.2 V, and through its cascode's gate it dragged VBPC from 0.651 V down to 0.517 V. The rising side's fold node meanwhile followed its output towards VDD, so the cascode's source-gate voltage rose by the fall of VBPC. The bias replica's DTMOS cascode reached 0.443 V in the same event.

Each variant below is one scratch run of that deck on the commit's extracted netlist at ss_1v14_m40c, with the change made in the netlist:

| Change | Largest cascode Vsg | Replica cascode Vsg |
|---|---|---|
| none | 0.476 V | 0.443 V |
| sensors and loads twice as wide | 0.469 V | 0.441 V |
| sensors 0.13 um long | 0.488 V | 0.443 V |
| 2 pF from VBPC to VDD and from VBNC to VSS | 0.478 V | 0.407 V |
| replica top device 8u instead of 4u | 0.466 V | 0.453 V |
| NMOS 30u/0.15u from VDD on each upper fold node, gate on the other | 0.451 V | 0.435 V |
| the same, 60u/0.15u | 0.450 V | 0.433 V |
| clamps 30u and replica top 8u | 0.441 V | 0.443 V |
| clamps 30u, replica top 8u, 0.25 pF across the replica cascode | 0.441 V | 0.436 V |
| clamps 30u, replica top 12u, 0.25 pF | 0.435 V | 0.439 V |

A decoupling capacitor on VBPC took away the fast dip but left the slow one, and it also took away the lift of VBPC that helps once the upper fold node recovers. The clamps keep the falling side's upper fold node above 0.48 V, and VBPC then stays within 0.12 V of its rest. The wider replica top device raises VBPC by 26 mV at ss and 46 mV at ff (ota_ac decks on the schematic bias), for 0.5 dB of OTA gain at ff; 12u would cost 1.1 dB at ff, where the gain error at gain 4 is closest to its row. The circuit takes the clamps (MHIGHCLAMPP and MHIGHCLAMPN, three 10 um fingers each), the 8u top device and 0.25 pF (CREPLICA).

With the clamps and the 8u top device in the schematic, Newton found a second solution of the ota_ac deck at ff_1v26_85c with both upper fold nodes near 0.1 V and VCMFB below VSS, and the deck now starts the upper fold nodes at 1.0 V.
