# Output offset at gain 4

The specification's offset row names no gain, and the output full scale is 1 V at every gain, so the 4 mV sigma holds at gain 4 as it does at gain 1. With 0.25 pF units the gain-4 offset was about 4.8 mV sigma, while the locked row ran only at gain 1 with 30 samples. The row offset_sigma_gain4 in signoff/sampler.toml now holds the offset_gain4 deck to 4 mV on 100 mismatch samples at tt_1v20_27c, and `make mismatch_gain4` runs it on 200.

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
| cascodes, tails, clamps, bias and CMFB | 0.02 mV |

Their product, 0.665 mV times 7.26, is 4.8 mV, the gain-4 figure of the whole circuit. In some samples of these runs Newton settled on the servo's second solution, with both upper fold nodes near 0.1 V and VCMFB below VSS; such samples were left out (at most 13 of 400).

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

More NMOS area lowers the pair's share but adds its gate capacitance to Cp, so the estimate has a broad minimum near four times the area. The DTMOS inputs' capacitance goes with their width, not their length. Larger units lower Cp / Cu, and raise the gain-1 feedback factor less than they raise the load, so the hold loop keeps its phase margin. The wells were not merged, since pairing the fingers of one input in a well would save only about 50 fF.

## Fix

The NMOS inputs are 80u/1u, four times the area at the same W/L, and each unit is 0.375 pF (15.76 um square) with its S1, S2, S3 and S5 switches and their buffers' drive 1.5 times as large, so that the switch edges and time constants stay where they were.

@RESULTS@
