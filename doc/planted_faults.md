# Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must fail the check named in its [[fault]] entry.

| Patch | Configuration | Must fail | Slip |
|---|---|---|---|
| input_well_spacing | signoff/ota_cmfb.toml | drc | the DTMOS input wells drawn 0.35 um closer |
| swapped_sampling_phases | signoff/sampler.toml | spec:model_agreement | the input switches on ph1e and the top-plate switches on ph1 |
| cascode_replica_length | signoff/sampler.toml | spec:ota_dc_gain | the bottom device of the NMOS cascode replica in the bias with its width and length swapped, 2u/1u instead of 1u/2u |
| sequencer_unused_code_holds | signoff/sampler.toml | spec:logic_bench | the default branch of the sequencer's case statement left out |
| swapped_gain_decode | signoff/sampler.toml | spec:gain_error | FB1 and FB23 swapped at the sampling network's instance, so that at gain 2 three units flip instead of two |

The model fault moved the held values by a gain of about 4 % against the model in a run of the model bench at tt on a patched copy (agree_mv 19.5 mV), since the model takes its parameters from the switch sizes, the amplifier and the loop in hold, which the slip does not change. The bias fault first drew that device 0.5 um long, which gave an OTA gain of 53.7 dB at tt and 50.6 dB at ff in ota_ac runs on a patched copy. Once the output branches of the OTA carried less current (commit e772454), the fold sinks kept more drain voltage and the same slip gave 58.2 dB at tt, 61.3 dB at ss and 55.9 dB at ff, above the 55 dB row; lengths of 0.13u to 4u did no worse. With width and length swapped, ota_ac runs on a patched copy of commit e772454 gave 53.1 dB at tt, 54.9 dB at ss and 52.8 dB at ff.

Two earlier candidates were dropped because the benches did not catch them. With only the top-plate switches moved to ph1, agree_mv stayed at 0.34 mV; the sample buffer still opens the input switches a little after ph1 falls (about 0.25 ns at ss, in the review of the sampling cell), so the top-plate switches still open first. With the gate of the bias start-up pull-up on EN instead of ENB, so that the pull-up is off once the bias is enabled, bias_start gave 133 ns at tt, 216 ns at ss and 93 ns at ff, inside its 500 ns. The reference starts without its injector in that bench, so bias_start does not show that the injector works; no bench that starts the reference from a state the injector alone can leave has been written.

The gain fault holds about 4/3 where the gain should be 2, far outside the 3 % of gain_error at every corner. A slip in the same place that a designer could also make, the bottom plates of the units that do not flip parked on VCMI instead of VCMO, was not planted: VCMI and VCMO differ by a voltage that both sides share, so the slip would move both held outputs by about the same step, which the differential output and the gain bench's fit take at most as an offset and not as a gain error. This was reasoned and not run. The sampling cell's context in the phase fault's patch was carried over when S4 was widened, without changing the slip.
