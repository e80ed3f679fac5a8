# Output offset at gain 4

The specification's offset row names no gain, and the output full scale is 1 V at every gain, so the 4 mV sigma holds at gain 4 as it does at gain 1. With 0.25 pF units the gain-4 offset sigma was 5.43 mV over the first 119 samples of the 200 of `make mismatch_gain4`'s command on commit 9cf1ec0 (a run stopped at sample 10120 for lack of time, in which sample 10054 stopped on a time step too small), while the locked row ran only at gain 1 with 30 samples. The row offset_sigma_gain4 in signoff/sampler.toml now holds the offset_gain4 deck to 4 mV on 100 mismatch samples at tt_1v20_27c, and `make mismatch_gain4` runs it on 200.

## Cause

The OTA's input-referred offset reaches the held output multiplied by the hold's noise gain, (4 Cu + Cp) / Cu at gain 4 and (4 Cu + Cp) / (4 Cu) at gain 1, where Cu is one unit and Cp is the summing node's own capacitance. Scratch copies of the offset_gain4 deck at tt_1v20_27c, with no mismatch and a 1 mV DC source in series with one OTA input, gave the noise gain directly: 7.76 at gain 4 and 1.97 at gain 1 on the extracted core (7.26 and 1.84 on the schematic), so Cp was about 0.94 pF per side against 1 pF of sampling capacitance. Removing pieces in the same decks placed it: the estimated n-well load of the DTMOS inputs is 215 fF (its removal took 0.78 off the gain-4 figure), halving S1 took off 0.06, and in the ota_ac deck the OTA's own input capacitance at 10 MHz is 573 fF per side on the schematic, of which about 420 fF falls with the DTMOS inputs' width.

Operating-point mismatch runs of the OTA with its bias and CMFB (a copy of the ota_ac deck with its offset servo, schematic, tt_1v20_27c, 400 samples, mismatch on one group of devices at a time) gave this input-referred sigma:

| Devices with mismatch | Sigma |
|---|---|
| all | 0.665 mV |
| NMOS inputs M1N and M2N, 40u/0.5u | 0.568 mV |
| DTMOS inputs M1P and M2P | 0.225 mV |
| fold sources | 0.199 mV |
| fold sinks | 0.191 mV |
| cascodes, tails, clamps, bias and CMFB, 100 samples | 0.02 mV |

Their product, 0.665 mV times 7.26, is 4.8 mV on the schematic; the whole circuit with the extracted core gave the 5.43 mV above. In some samples of these runs Newton settled on the servo's second solution, with both upper fold nodes near 0.1 V and VCMFB below VSS; such samples were left out (at most 13 of 400).

## Attempts

Each row is a scratch estimate from the two runs above, input-referred sigma times the gain-4 noise gain, on the schematic at tt_1v20_27c, unless it says otherwise.

| Change | Input sigma | Noise gain, gain 4 | Estimate |
|---|---|---|---|
| none | 0.665 mV | 7.26 | 4.8 mV |
| NMOS inputs 80u/1u | 0.465 mV | 8.47 | 3.9 mV |
| NMOS inputs 120u/1.5u | 0.408 mV | 10.38 | 4.2 mV |
| NMOS inputs 80u/1u, fold sources 400u/1u | 0.455 mV | 8.10 | 3.7 mV |
| DTMOS inputs 160u/0.18u | 0.682 mV | 7.06 | 4.8 mV |
| NMOS inputs 80u/1u, 0.3125 pF units, input wells 140 fF | 0.465 mV | 7.34 | 3.4 mV |
| NMOS inputs 80u/1u, 0.375 pF units, input wells 140 fF | 0.465 mV | 6.80 | 3.2 mV |

More NMOS area lowers the pair's share but adds its gate capacitance to Cp, so the estimate has a broad minimum near four times the area. The DTMOS inputs' capacitance goes with their width, not their length. Larger units lower Cp / Cu. With 0.375 pF units alone the stability bench gave a gain-1 phase margin of 63.7 deg at ss_1v14_m40c against 62.7 deg, since the larger load offsets the larger feedback factor. The wells were not merged: by the kit's well figures, pairing the fingers of one input in a well would save only about 50 fF.

## Fix

The NMOS inputs are 80u/1u, four times the area at the same W/L, and each unit is 0.375 pF (15.76 um square) with its S1, S2, S3 and S5 switches and their buffers' drive 1.5 times as large, so that the switch edges and time constants stay where they were.

The whole `.ci/run` on commit f40d6c3 gave these figures against the CI run on commit 8f88a25 before the change, both on the whole circuit with the extracted core:

| Figure | Before | After |
|---|---|---|
| offset_sigma_gain4, 100 samples | not run | 3.42 mV |
| offset_sigma, gain 1, 30 samples | 0.96 mV | 0.64 mV |
| gain_settling at ss_1v14_m40c, gain 4 | 70.5 ns | 70.2 ns |
| hold_phase_margin at ss_1v14_m40c | 62.7 deg | 65.3 deg |
| dtmos_forward_bias at ss_1v14_m40c | 0.437 V | 0.437 V |
| gain_error, worst corner | 2.55 % | 2.01 % |
| active_power at tt_1v20_27c | 419.7 uW | 424.8 uW |
| power_down_current at ff_1v26_85c | 1.93 uA | 1.89 uA |

The commands of `make -k mismatch` on the circuit of commit f40d6c3 gave an offset sigma of 3.08 mV at gain 4 over 198 of its 200 samples (two stopped on a time step too small at 1.1 us), with a worst sample of -8.37 mV, and 0.78 mV at gain 1 over 200 of 200; Crossings and mismatch gives the tables.

Before the 100 fF pad on each input of the offset decks, sample 99 of the gain-4 deck stopped on a time step too small at the input node at the falling CLK edge at 1.1 us, with a 1.9 ns largest step; it ran through with the pad, and with a 1.8 ns step, and did not with minbreak = 1e-12. The note on bench run time gives what is known of that stop.
