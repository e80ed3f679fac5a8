# Settling at a hold gain of 4 at the slow corner

The gain bench, run on the integration of the 240 uA core with the four-unit sampling network (commit 56c6dab, extracted core), gave gain_settle_ns = 82.2 ns at ss_1v14_m40c against the 80 ns of the specification, and 81.3 ns on commit f6ebb3e. After the first 20 ns the error fell as one exponential with a time constant of 8.8 ns, where the stability bench's crossover at gain 4 (25.8 MHz, feedback factor 0.135) gives 6.2 ns. The output also drives the bench's ADC capacitor through its switch, whose RC adds a slower part that a lower closed-loop output resistance, and so more gm, shrinks as well.

The inputs stay at 160u and 40u, since wider inputs add input capacitance and lower the feedback factor. More gm then has to come from more current in the inputs. In a folded cascode that current need not pass through the output branches: the fold source carries the NMOS input's current and the output branch, and the fold sink the PMOS input's current and the output branch. Scratch runs of the gain bench on the schematic at ss_1v14_m40c compared three ways of spending the current, each with the inputs and the PMOS cascodes kept:

| Variant | P tail | Fold sources | N tail | gain_settle_ns | gain_power_uw at ss |
|---|---|---|---|---|---|
| as on f6ebb3e | 160u | 160u | 80u | 76.7 | 202 |
| everything 1.25 times wider | 200u | 200u | 100u | 67.3 | 238 |
| tails 1.5 times wider | 240u | 200u | 120u | 61.4 | 252 |
| P tail and sources 1.25, N tail 1.5 times wider | 200u | 200u | 120u | 64.8 | 238 |

The last was kept. It spends the same power as the uniform widening but puts it into the NMOS inputs, whose gm costs no DTMOS source-gate voltage and little input capacitance, and leaves the output branches at 28 uA at tt instead of 34 uA. The PMOS inputs run 20 % denser, 0.38 V source-gate voltage at 31 uA at ss, -40 C. The middle variant settles faster still but puts the tt power near 425 uW.

On the extracted core the gain bench gives, for commit 0f46c23 (with the wider S4 of the note on the output short, which adds a little output load):

| Corner | gain_settle_ns | gain_power_uw |
|---|---|---|
| tt_1v20_27c | 49.7 | 403.6 |
| ss_1v14_m40c | 69.3 | 238.9 |
| ff_1v26_85c | 38.6 | 615.5 |

Commit e772454, before the S4 change, gave 68.5 ns at ss_1v14_m40c. The OTA draws 293 uA at tt, 178 uA at ss and 430 uA at ff (ota_ac). The hold phase margin at gain 1 falls to 63.9 deg at ss_1v14_m40c (stability bench), against 68.4 deg before, since the crossover rose with the tails while the output branches carry less.
