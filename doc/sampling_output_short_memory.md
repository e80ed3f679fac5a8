# Memory of the previous sample through the output short

The gain bench on the extracted core at commit f6ebb3e gave gain_change_error_pct = 0.117 % at ff_1v26_85c against the 0.1 % of its row (0.076 % at tt_1v20_27c and 0.018 % at ss_1v14_m40c). The worst case is the change to gain 2, whose first hold sits at -0.394 V after a hold at +0.397 V. After the 1.25 times faster OTA of commit e772454 the same bench still gave 0.107 %.

Scratch copies of the bench deck at ff_1v26_85c separate the gain change from the step that comes with it:

| Scratch run | Core | First hold against the third |
|---|---|---|
| the bench's stimulus, change to gain 2 | extracted, f6ebb3e | 0.117 % |
| change to gain 2, output kept at +0.4 V | extracted, f6ebb3e | 0.003 % |
| no change of gain, output from +0.4 V to -0.4 V at gain 1 | extracted, f6ebb3e | 0.058 % |
| the bench's stimulus at reltol 1e-4 | extracted, e772454 | 0.106 % |
| the bench's stimulus | schematic, e772454 | 0.021 % |

The error is therefore a memory of the previous held value and not of the gain, and it is no artefact of the bench's reltol of 1e-3. The bench's change of gain comes with the largest step of the run, so it measures this memory, and the held-value INL at gain 4 (0.45 LSB at ff, eight levels in bit-reversed order) carried it too.

The ADC load of the bench closes its switch one inverter after the falling CLK edge, about 0.05 ns after CLK at ff, while S1 opens on ph1e about 0.3 ns after CLK. In between, the ADC capacitors, which still hold the previous sample, share their charge through their switches and S4, which shorts the outputs during ph1, and pull OUTP and OUTN about 50 mV apart. The OTA couples this kick into the summing nodes, chiefly through the drain junctions of the DTMOS inputs on the lower fold nodes, and S1, still closed, supplies the charge. Once S1 is open the summing nodes keep it, and the held value carries a term in the previous sample. Integrators on the S1 and OTA-input currents in a scratch deck showed 0.2 fC more differential charge entering through S1 before the first hold than before the third, most of it in those 0.3 ns, while the charge taken by the OTA inputs over the two holds agreed within 0.001 fC. The extracted inputs have about twice the drain junction of the schematic, since each finger sits in its own well with a drain of its own, which is why the schematic shows a fifth of the error.

S4 is now 40u/80u instead of 10u/20u, so the outputs stay together until S1 is open. In scratch runs of the bench deck on the f6ebb3e netlist at ff, 20u/40u gave 0.067 % and 40u/80u 0.035 %. The gain bench on commit 0f46c23 gives 0.033 % at ff_1v26_85c and 0.026 % at tt_1v20_27c, and the gain-4 INL at ff fell from 0.45 LSB to 0.16 LSB. The wider S4 adds about 0.12 pF to PH1 and PH1B, which their inv_8 drivers carry.
