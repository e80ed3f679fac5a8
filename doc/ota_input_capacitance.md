# OTA input capacitance

The budget for the input capacitance is 0.33 pF per side including the n-wells of the DTMOS inputs. The ota_ac configuration, measured in a scratch run at tt_1v20_27c from the current into INP at 10 MHz, gives 0.39 pF per side. The budget is not met.

Of this, 0.118 pF is the estimated n-well load (CWELLINP), 20 fF the estimated wiring, and about 0.25 pF the devices, most of it overlap and junction capacitance of M1P. The n-well estimate assumes eight wells of about 11 um by 2.5 um per input device, one per 10 um finger as the layout plan asks, with the kit's deep n-well figures of 0.07 fF/um2 and 0.47 fF/um, since the kit has no model of a plain n-well to substrate junction. The perimeter term is about 85% of it.

M1P cannot be narrower without breaking its own budget. At 80 um its source-gate voltage is already 0.373 V at 12.6 uA at ss_1v14_m40c, against 0.37 V. M1P was narrowed from 100u to 80u and M1N from 40u/0.5u to 20u/0.5u, the 10 um2 minimum, which cut the device part from 0.33 pF to 0.25 pF. Fewer, wider n-wells for the input pairs would cut the perimeter part, and the layout can choose that. With 0.39 pF the feedback factor in hold is about 0.69 instead of 0.72.

The OTA now runs at 240 uA with M1P at 160u and M1N at 40u/0.5u, and the layout draws sixteen wells of 1.55 um by 11.4 um per PMOS input, estimated at 215 fF per side. The feedback factor at the hold crossover in the stability bench on the extracted core fell from 0.59 to 0.45 at tt_1v20_27c (0.39 at ss_1v14_m40c, 0.43 at ff_1v26_85c), and the settling time, the phase margin and the static gain error now follow from those figures.

For the output offset at gain 4 the NMOS inputs are now 80u/1u, which raised each one's gate capacitance from 69 fF to 316 fF (op point, schematic, tt_1v20_27c); the note on the gain-4 offset gives the summing-node capacitance that results.
