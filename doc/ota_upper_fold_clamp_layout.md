# Layout of the upper fold clamps

MHIGHCLAMPP and MHIGHCLAMPN sit in the row of the rail-hold clamps, in the substrate 0.69 um outside those clamps' n-well, mirrored about the centre line. Each has its sources on a Metal3 track to its own fold_high column, its drains on a Metal3 track to the VDD column on its side, its gate on a Metal3 track across the centre to the other fold_high column, and a substrate tie under it that runs on Metal1 to the VSS column. The left VDD column now reaches down to the drain track. The core keeps its size of 107.5 um by 117.7 um, and Magic extracts 293 MOS devices.

The first drawing failed LVS in `signoff extract signoff/ota_cmfb.toml ota_cmfb`. Each clamp's gate was a net of its own, because its Metal3 gate track started 0.3 um past the gate via instead of before it. The track now starts before the via, and `signoff run signoff/ota_cmfb.toml` on commit 486f926 ends in SIGNOFF PASS, with an ota_dc_gain on the extracted core of 59.9 dB at tt_1v20_27c, 61.0 dB at ss_1v14_m40c and 59.1 dB at ff_1v26_85c.

The dtmos bench at ss_1v14_m40c on the extracted core of commit 486f926 gives vsg_max_v = 0.442 V, on the fingers of the DTMOS cascode MCASCHP (fold_high_p to OUTP, gate on VBPC) at 2979 ns, against the specification's 0.45 V. The body current share is 5.5e-7 %, the cascodes' largest source-gate voltage over the over-range holds 0.401 V, and the over-range clamps draw at most 0.056 nA at the end of an in-range hold. The note on the rail-hold clamps gives 0.428 V at ss on the core before the upper fold clamps and the wider VBPC replica of the same schematic change. The bench was not run at tt or ff on this core.
