# Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must fail the check named in its [[fault]] entry.

| Patch | Configuration | Must fail | Slip |
|---|---|---|---|
| input_well_spacing | signoff/ota_cmfb.toml | drc | the DTMOS input wells drawn 0.35 um closer |
| swapped_sampling_phases | signoff/sampler.toml | spec:model_agreement | the input switches on ph1e and the top-plate switches on ph1 |
| cascode_replica_length | signoff/sampler.toml | spec:ota_dc_gain | the bottom device of the NMOS cascode replica in the bias 0.5 um long instead of 2 um |
| sequencer_unused_code_holds | signoff/sampler.toml | spec:logic_bench | the default branch of the sequencer's case statement left out |

The model fault moved the held values by a gain of about 4 % against the model in a run of the model bench at tt on a patched copy (agree_mv 19.5 mV), since the model takes its parameters from the switch sizes, the amplifier and the loop in hold, which the slip does not change. The bias fault gave an OTA gain of 53.7 dB at tt and 50.6 dB at ff in ota_ac runs on a patched copy, and 58.7 dB at ss.

Two earlier candidates were dropped because the benches did not catch them. With only the top-plate switches moved to ph1, agree_mv stayed at 0.34 mV; the sample buffer still opens the input switches a little after ph1 falls (about 0.25 ns at ss, in the review of the sampling cell), so the top-plate switches still open first. With the gate of the bias start-up pull-up on EN instead of ENB, so that the pull-up is off once the bias is enabled, bias_start gave 133 ns at tt, 216 ns at ss and 93 ns at ff, inside its 500 ns. The reference starts without its injector in that bench, so bias_start does not show that the injector works; no bench that starts the reference from a state the injector alone can leave has been written.
