# foyle-sampler

A fully differential switched-capacitor sample-and-hold for IHP SG13G2 that drives a 10-bit monitor ADC at 5 MS/s with a 1 V peak-to-peak differential output full scale. It samples on four 0.375 pF MIM units per side and holds by flipping one, two or all four of them around an inverter-based, single-stage, fully differential folded-cascode OTA whose PMOS inputs and PMOS cascodes are DTMOS (body tied to gate, each in its own n-well), which gives a hold gain of 4, 2 or 1. A switched-capacitor CMFB sets the output common mode, a constant-gm generator biases the macro, and a small sequencer wakes it from power-down, registers the gain and raises READY at the end of its wake-up sequence.

```
                                 unit Uk, k = 0..3, per side
          INP/INN --[S2k, ph1]--+--Cu 0.25p--+--[S1, ph1e]-- VCMI
                                |            |
                                +-[S3k, ph2 and flip k]-+   SUMP/SUMN
                                |                       |     |   |
                                +-[S5k, ph2 and park k]-- VCMO  |   |
                                                            +---v---v---+
                             VBP VBN VBPC VBNC ------------>|    ota    |---> OUTP/OUTN --> ADC
           +---------+                                      | DTMOS FC  |
  PD, CLK->|sequencer|-- bias_en --> bias                   +-----^-----+
GAIN1/0 -->|         |-- clk_en  --> clockgen (ph1 ph1e ph2)      | VCMFB
           |         |-- cmfb_rst ---------------------------> cmfb <-- VCMO
           |         |-- FB1, FB23 --> latches (open in ph1) --> S3k, S5k gates
           +---------+-- READY
```

U0 always flips; U1 flips at gains 1 and 2 (FB1), U2 and U3 at gain 1 only (FB23). A unit that does not flip has its bottom plate connected to VCMO by its S5 in hold, so it hands its charge to the flipped units.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | one supply for the analog blocks and the sequencer |
| INP, INN | in | VCMO +/- 0.25 V / G each | differential input, 1 V / G peak-to-peak differential full scale at hold gain G |
| OUTP, OUTN | out | VCMO +/- 0.25 V each; the common mode is still below VCMO at READY and settles over the following holds | held output, G times the sampled input, valid while CLK is low and READY is high (see READY) |
| VCMI | in | 0.56 V | OTA input common mode |
| VCMO | in | VDD/2 | output common mode |
| CLK | in | CMOS, 5 MHz, 50% duty | sample while high, hold while low |
| PD | in | CMOS, asynchronous | power-down while high; must be high while VDD ramps, since the macro has no power-on reset |
| READY | out | CMOS | high from the first hold after the wake-up sequence; at fast, hot, low supply with an input near full scale that hold can still be outside 0.1 %, and the output is valid from the next |
| GAIN1, GAIN0 | in | CMOS, synchronous to CLK | hold gain, 1 at 00, 2 at 01 and 4 at 10 or 11; loaded at each rising CLK edge once awake, and gain 1 in power-down |

## Results

The figures come from the whole `.ci/run` on commit f40d6c3 in a clean clone with an empty HOME, which took 60.6 minutes on this machine's 8 cores (48 for the sampler's spec rows and 12 for its planted faults), twice the plan's 30 minutes. Both configurations ended in `SIGNOFF PASS`: the sampler met all 26 spec rows, the four planted faults were caught, and the OTA core met its row, drc and lvs. The commits after f40d6c3 change only documents; the whole `.ci/run` was not repeated on them. Every whole-circuit bench simulates the OTA core `ota_cmfb` as its extracted layout (Magic, wiring capacitance, with estimated n-well capacitance added at the top level) and the bias, sampling network and clock generator as xschem schematics with estimated wire loads; the sequencer is its Yosys gate netlist. The model rows come from the real-number model with its parameters from block runs at the same corner. Active power and the gain rows' power at ss and ff, power-down current at tt and ss, and the model's agreement over the ramp at ss and ff lie outside their rows' corners and come from the same runs. The datasheet, in doc/, gives the electrical characteristics in full.

| Row | Limit | tt_1v20_27c | ss_1v14_m40c | ff_1v26_85c | Bench |
|---|---|---|---|---|---|
| ota_dc_gain | at least 55 dB | 60.5 | 61.7 | 59.6 | ota_ac |
| hold_phase_margin | at least 60 deg, worst gain | 76.2 | 65.3 | 71.9 | stability |
| cm_phase_margin | at least 60 deg, worst gain | 98.7 | 102.4 | 100.8 | stability |
| dtmos_forward_bias | at most 0.45 V | 0.379 | 0.437 | 0.320 | dtmos |
| dtmos_body_current | at most 1 % | 0.00029 | 5.7e-07 | 0.0087 | dtmos |
| bias_start | at most 500 ns | 217 | 377 | 162 | bias_start |
| hold_settling | at most 80 ns | 24.0 | 31.7 | 19.1 | settle |
| wake_up | at most 2000 ns | 1377 | 1378 | 1377 | wakeup |
| power_down_current | at most 2 uA (ff) | 0.36 | 0.30 | 1.89 | wakeup |
| active_power | at most 450 uW (tt) | 424.8 | 252.6 | 647.3 | function |
| function_typical | at most 0.5 LSB (tt) | 0.028 | 0.016 | 0.038 | function |
| function_corners | at most 1 LSB | 0.028 | 0.016 | 0.038 | function |
| offset_sigma | at most 4 mV (tt, 30 samples) | 0.64 (sigma) | | | offset |
| offset_sigma_gain4 | at most 4 mV (tt, 100 samples, gain 4) | 3.42 (sigma) | | | offset_gain4 |
| model_agreement | at most 1 mV (tt) | 0.038 | 0.064 | 0.178 | model |
| model_tone_agreement | at most 1 dB | 0.197 | 0.058 | 0.539 | model |
| sndr (stretch, model) | at least 66 dB | 64.2 | 59.4 | 64.1 | model |
| gain_error | at most 3 %, gains 2 and 4 | 1.61 | 1.27 | 2.01 | gain |
| gain_linearity | at most 1 LSB, gains 2 and 4 | 0.107 | 0.131 | 0.141 | gain |
| gain_settling | at most 80 ns, gain 4 | 51.6 | 70.2 | 41.5 | gain |
| gain_change | at most 0.1 % | 0.027 | 0.013 | 0.030 | gain |
| gain_power | at most 450 uW (tt) | 424.7 | 252.4 | 647.2 | gain |
| logic_bench | 0 failures | 0 | | | logic |
| logic_reset | 0 unknown outputs | 0 | | | logic |
| flow_setup_slack | at least 0 ns (slow and fast, 5 % derate) | 19.23 | | | flow |
| flow_hold_slack | at least 0 ns (slow and fast, 5 % derate) | 0.127 | | | flow |
| flow_violations | 0 | 0 | | | flow |

The gain rows and offset_sigma_gain4 are the project's own, for the programmable hold gain; offset_sigma_gain4 holds the output offset at gain 4 to the specification's 4 mV on 100 mismatch samples, since the sigma of 30 samples is uncertain by about 13 %. model_tone_agreement compares the model with the transistors on 32 holds of the full-scale tone near Nyquist. The stretch SNDR near Nyquist is missed at every corner and gates nothing; the kT/C noise of the held charge limits tt and ff, and the input switch's resistance peak limits ss, where the transistors show the same distortion. The note on the model's SNDR in doc/ gives the noise estimate and three recorded attempts on the sampling network, and the miss stands on the pending list, beside the sampling network and the bias generator, which are not drawn yet.

The planted faults are caught in CI: a layout fault in signoff/ota_cmfb.toml fails drc, swapped phases of the input and top-plate switches fail model_agreement, a bias device with its width and length swapped fails ota_dc_gain, a sequencer whose unused state codes hold fails logic_bench, and FB1 and FB23 swapped at the sampling network fail gain_error.

Other design figures from the same run: OTA current 284 uA and bias current 51 uA at tt (ota_ac); gain with the outputs at VCMO +/- 0.25 V 59.6 dB at tt and 57.7 dB at ff (ota_ac); static gain error at gain 1 -0.42 % at tt (settle); loop gain in hold at gain 1 48.0 dB and crossover 67.5 MHz at tt (stability); the largest cascode source-gate voltage over the over-range and rail holds 0.399 V at ss and the largest source-gate voltage in the CMFB-reset hold 0.421 V at ss (dtmos); the over-range clamps' current at the end of an in-range hold at most 25 nA at ff (dtmos); in power-down the summing nodes sit within 0.2 mV of VCMI and the outputs within 4.7 mV of VCMO at every corner (wakeup). Outside CI, the commands of `make -k mismatch` on the circuit of commit f40d6c3 gave an offset sigma of 0.78 mV at gain 1 over 200 of 200 samples and 3.08 mV at gain 4 over 198 of 200, two gain-4 samples having stopped on a simulator time step (Crossings and mismatch in doc/). Crossings and mismatch in doc/ gives the crossings, which ran on an earlier circuit.

## Layout

The OTA core `ota_cmfb` (the OTA with its switched-capacitor CMFB) is drawn by layout/ota_cmfb.tcl, a Magic Tcl script that places the kit's device generators and straight wires by coordinates; `make layout` writes build/layout/ota_cmfb.gds. The core measures 107.5 um by 117.7 um (12650 um2). The PMOS inputs are 32 one-finger devices, each in its own n-well, in two rows of ABBA and BAAB order with a dummy well at each end of each row. The NMOS inputs, 80u/1u each, form one common-centroid row of eight 10 um fingers each, in ABBAABBA order with two fingers to a drain and a dummy finger at each end, between the two halves of the N tail. The fold sources share two interleaved rows of 10 um fingers with the P tail, the upper row the lower one reversed, and the fold sinks fill two interleaved rows, so that the centroids of the two fold sources, of the P tail, and of the two fold sinks coincide; the script prints the centroids into build/layout/ota_cmfb.log. Magic extracts 301 MOS devices, one per finger. The cascodes are mirrored about the centre line with dummy fingers at the row ends, the rail-hold clamps share one n-well on VBN, the upper fold clamps sit in the substrate either side of that well, each on its own substrate tie, and the four CMFB capacitors sit to the right. Every port is labelled on metal in the top cell.

![layout of ota_cmfb](doc/ota_cmfb_layout.png)

signoff/ota_cmfb.toml checks the core alone: DRC in the kit's KLayout deck, LVS against the schematic, extraction, the ota_dc_gain row on the extracted core at the three corners, and a planted layout fault that must fail DRC. In signoff/sampler.toml every whole-circuit bench simulates the extracted core, with the bias, sampling network, clock generator and sequencer as schematics. Magic extracts no n-well capacitance, so spice/sampler.spice adds estimates for the input, cascode, sensor and clamp wells. The upper fold clamps are NMOS in the substrate and add no well to these estimates.

layout/rules.tcl measures two of the kit's rules on the layout's own rectangles, independently of the DRC deck: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules M1.e, M1.f, M2.e to M5.f and TM2.bR. `make rules` prints the count of violations per rule and fails on any; CI runs it.

## Use

Two commands set up and run everything on a fresh machine with the tools of `.ci/run` installed:

| Command | What it does |
|---|---|
| `make signoff` | netlists the xschem cells, synthesises the sequencer, draws the OTA core and runs `signoff run` on each configuration in signoff/ |
| `make test` | runs the tests of the measurement code and of the rule script; its last line is `N passed, N failed` |

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice, xschem, Yosys, Magic, Netgen, Icarus Verilog and OpenROAD with OpenROAD-flow-scripts in FLOW_HOME. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list, signoff/pending, which CI prints. While designing, `signoff sim signoff/sampler.toml BENCH --corner tt_1v20_27c` runs one bench at one corner.

Longer runs stay outside CI:

| Command | What it does |
|---|---|
| `make rules` | the project's own LU.b and wide-metal spacing count on the drawn core |
| `make -j4 crossings` | the crossings of supply, temperature and passives (crossings/sampler.toml), recorded in Crossings and mismatch (doc/) |
| `make -k mismatch` | 200 mismatch samples of the offset bench and 200 of the gain-4 offset bench at tt_1v20_27c, each part run even when the other fails, recorded in Crossings and mismatch (doc/) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow in build/flow, as the flow bench does |
| `make linearity` | the model bench at the three corners, then the model over 1024 codes at each, recorded in the datasheet |
| `make plots` | redraws doc/ota_cmfb_layout.png from the built GDS and the datasheet's curves from the runs of `make signoff` |

## Model

model/sampler.sv is a real-number SystemVerilog model of the macro, module `sampler`, which includes the sequencer's RTL. The model bench takes its parameters from block runs at each corner and compares it with the transistors over a ramp; the datasheet lists the parameters, their figures at the three corners and what the model leaves out. It runs in Icarus Verilog with `iverilog -g2012 model/sampler.sv rtl/sequencer.sv rtl/sg13g2_lgcp_1.sv` and a testbench such as benches/model_bench.sv.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | the xschem leaves, each with its symbol |
| spice/ | the hand-written top level `sampler` |
| rtl/ | the wake-up sequencer, and the Icarus model of the kit's clock gate |
| model/ | the real-number SystemVerilog model of the macro |
| flow/ | the OpenROAD configuration, constraints and scripts of the sequencer |
| layout/ | the Magic script of the OTA core and the rule script |
| benches/ | one deck or command bench per group of rows, with its Tcl post script, and the SystemVerilog benches of the model and the sequencer |
| scripts/ | the netlister, the synthesis script and the measurement procedures |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, kept out of signoff/ so that CI does not run it |
| tests/ | tests of the measurement code, the rule script and the benches' parsers, their cases and the planted faults |
| doc/ | the datasheet, the design review table, the crossings, the design notes, the plots and the scripts that draw them |
