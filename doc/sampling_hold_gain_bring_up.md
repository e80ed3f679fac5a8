# Bring-up of the hold gain on the present OTA

The four-unit sampling network and the gain register were first run on the OTA core as it stood before its widening (120 uA at tt), in scratch decks of the whole sampler with the extracted core, the schematic bias, sampling network and clock generator, and the sequencer's gate netlist, on commit 57948f5. The circuit has not changed since.

A wake-up at gain 1 at tt_1v20_27c raised READY 1290 ns after the release, and ten levels were then held, three at gain 1, three at gain 2, three at gain 4 (two with GAIN = 10, one with 11) and one at gain 1 again, each gain set a quarter into the hold before its sample. The held value at the end of each hold, against the sampled input:

| Gain | Held over sampled | Error | Time to within 0.5 mV of the end value, from ph2 |
|---|---|---|---|
| 1 | 0.9963 to 0.9967 | -0.33 to -0.37 % | 24 to 28 ns |
| 2 | 1.9843 to 1.9864 | -0.68 to -0.78 % | 41 to 48 ns |
| 4 | 3.9411 to 3.9456 | -1.36 to -1.47 % | 71 to 76 ns |

The errors follow 1/(A beta) with the feedback factor at DC from the stability bench (0.348, 0.174 and 0.087 at tt). The gain 4 holds still moved by up to 0.4 mV in their last 18 ns.

Copies of the settle bench, with GAIN fixed from the start and the input levels divided by the gain, so that the output steps from -0.5 V to +0.5 V in hold as at gain 1, gave the following settling times to 0.05 % of the final value and static gain errors. The gain 1 column is the settle bench itself.

| Corner | Gain 1 | Gain 2 | Gain 4 |
|---|---|---|---|
| tt_1v20_27c | 32.9 ns, -0.37 % | 54.5 ns, -0.73 % | 87.1 ns, -1.44 % |
| ss_1v14_m40c | | 80.4 ns, -0.58 % | 122.5 ns, -1.15 % |
| ff_1v26_85c | | | 65.0 ns, -1.74 % |

At gain 4 the present OTA misses the 80 ns of the hold settling budget at tt and ss, and at gain 2 it reaches it at ss. This is the shortfall that the architecture meets with an OTA at twice the current, and these runs do not include that OTA.
