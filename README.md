# foyle-sampler

A fully differential switched-capacitor sample-and-hold for IHP SG13G2 that drives a 10-bit monitor ADC at 5 MS/s with a 1 V peak-to-peak differential full scale. It samples on a pair of 1 pF MIM capacitors and holds by flipping them around an inverter-based, single-stage, fully differential folded-cascode OTA whose PMOS inputs and PMOS cascodes are DTMOS (body tied to gate, each in its own n-well). A switched-capacitor CMFB sets the output common mode, a constant-gm generator biases the macro, and a small sequencer wakes it from power-down and raises READY once the held output is valid.

```
          INP/INN -->[S2, ph1]--+--Cs 1p--+--[S1, ph1e]-- VCMI
                                |         |
                                +-[S3, ph2]-+  SUMP/SUMN
                                            |   |
                                        +---v---v---+
                  VBP VBN VBPC VBNC --->|    ota    |-----> OUTP/OUTN --> ADC
           +---------+                  | DTMOS FC  |
  PD, CLK->|sequencer|-- bias_en --> bias     ^ VCMFB
           |         |-- clk_en  --> clockgen |
           |         |-- cmfb_rst ---------> cmfb <-- VCMO
           +---------+-- READY
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | one supply for the analog blocks and the sequencer |
| INP, INN | in | VCMO +/- 0.25 V each | differential input, 1 V peak-to-peak differential full scale |
| OUTP, OUTN | out | VCMO +/- 0.25 V each | held output, valid while CLK is low and READY is high |
| VCMI | in | 0.56 V | OTA input common mode |
| VCMO | in | VDD/2 | output common mode |
| CLK | in | CMOS, 5 MHz, 50% duty | sample while high, hold while low |
| PD | in | CMOS, asynchronous | power-down while high; must be high while VDD ramps, since the macro has no power-on reset |
| READY | out | CMOS | high once the held output is valid after a wake-up |

## Results

The figures come from the whole `.ci/run` on commit c7b8809 in a clean clone with an empty HOME, which took about 12 minutes on 8 cores (the run on commit dbae0d3, the same circuit, gave the same figures). Every whole-circuit bench simulates the OTA core `ota_cmfb` as its extracted layout (Magic, wiring capacitance, with estimated n-well capacitance added at the top level) and the bias, sampling network and clock generator as xschem schematics with estimated wire loads; the sequencer is its Yosys gate netlist. The ota_dc_gain row is also met on the extracted core alone in signoff/ota_cmfb.toml, which ends in SIGNOFF PASS. Active power at ss and ff and power-down current at tt and ss lie outside their rows' corners and come from the same runs.

| Row | Limit | tt_1v20_27c | ss_1v14_m40c | ff_1v26_85c | Bench |
|---|---|---|---|---|---|
| ota_dc_gain | at least 55 dB | 58.6 | 59.5 | 58.2 | ota_ac |
| hold_phase_margin | at least 60 deg | 87.8 | 78.3 | 81.4 | stability |
| cm_phase_margin | at least 60 deg | 104.8 | 109.2 | 108.1 | stability |
| dtmos_forward_bias | at most 0.45 V | 0.383 | 0.421 | 0.419 | dtmos |
| dtmos_body_current | at most 1 % | 2.5e-4 | 5.3e-7 | 0.0073 | dtmos |
| bias_start | at most 500 ns | 185 | 288 | 132 | bias_start |
| hold_settling | at most 80 ns | 29.2 | 47.6 | 20.4 | settle |
| wake_up | at most 2000 ns | 1377 | 1378 | 1377 | wakeup |
| power_down_current | at most 2 uA (ff) | 0.33 | 0.29 | 1.20 | wakeup |
| active_power | at most 450 uW (tt) | 189.8 | 113.5 | 288.8 | function |
| function_typical | at most 0.5 LSB (tt) | 0.094 | 0.042 | 0.099 | function |
| function_corners | at most 1 LSB | 0.094 | 0.042 | 0.099 | function |
| offset_sigma | at most 4 mV (tt, 30 samples) | 1.53 (sigma) | | | offset |
| model_agreement | at most 1 mV (tt) | not built | | | model |
| sndr (stretch) | at least 66 dB | not built | | | model |
| logic_bench, logic_reset | 0 | not built | | | logic |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 or more, 0 | not built | | | flow |

Every transistor row is met at the three corners and at the four crossings of the ranges (Crossings and mismatch, in doc/). The rows still open are those of the model, the logic bench and the flow, which are not built; they stand on the pending list with the planted circuit and logic faults and the datasheet.

Other design figures from the same run: OTA current 120 uA and bias current 28 uA at tt (ota_ac); unity-gain bandwidth 78 MHz at tt (ota_ac); gain with the outputs at VCMO +/- 0.25 V 57.3 dB at tt and 55.6 dB at ff (ota_ac); static gain error -0.37 % at tt (settle); the largest cascode source-gate voltage over the over-range and rail holds 0.392 V at ss (dtmos); the clamps' current at the end of an in-range hold at most 48 nA at ff (dtmos); 200 mismatch samples of the offset bench give a sigma of 1.43 mV and a worst sample of 5.0 mV (`make mismatch` on commit 326c877, the same circuit). In power-down the summing nodes sit within 0.3 mV of VCMI and the outputs within 6.7 mV of VCMO at every corner (wakeup).

## Layout

The OTA core `ota_cmfb` (the OTA with its switched-capacitor CMFB) is drawn by layout/ota_cmfb.tcl, a Magic Tcl script that places the kit's device generators and straight wires by coordinates; `make layout` writes build/layout/ota_cmfb.gds. The core measures 107.5 um by 53.9 um (5788 um2). The PMOS inputs are 16 one-finger devices, each in its own n-well, in ABBA order with a dummy well at each end; the NMOS inputs form one common-centroid row; the fold sources, sinks and cascodes are mirrored about the centre line with dummy fingers at the row ends; the four CMFB capacitors sit to the right. Every port is labelled on metal in the top cell.

![layout of ota_cmfb](doc/ota_cmfb_layout.png)

signoff/ota_cmfb.toml checks the core alone: DRC in the kit's KLayout deck, LVS against the schematic, extraction, the ota_dc_gain row on the extracted core at the three corners, and a planted layout fault that must fail DRC. In signoff/sampler.toml every whole-circuit bench simulates the extracted core, with the bias, sampling network, clock generator and sequencer as schematics. Magic extracts no n-well capacitance, so spice/sampler.spice adds estimates for the input and sensor wells.

layout/rules.tcl measures two of the kit's rules on the layout's own rectangles, independently of the DRC deck: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules M1.e, M1.f, M2.e to M5.f and TM2.bR. `make rules` prints the count of violations per rule and fails on any; CI runs it.

## Use

Two commands set up and run everything on a fresh machine with the tools of `.ci/run` installed:

| Command | What it does |
|---|---|
| `make signoff` | netlists the xschem cells, synthesises the sequencer, draws the OTA core and runs `signoff run` on each configuration in signoff/ |
| `make test` | runs the tests of the measurement code and of the rule script; its last line is `N passed, N failed` |

The project needs `signoff`, its sign-off tool, on the PATH. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list, signoff/pending, which CI prints. While designing, `signoff sim signoff/sampler.toml BENCH --corner tt_1v20_27c` runs one bench at one corner.

Longer runs stay outside CI:

| Command | What it does |
|---|---|
| `make rules` | the project's own LU.b and wide-metal spacing count on the drawn core |
| `make -j4 crossings` | the crossings of supply, temperature and passives (crossings/sampler.toml), recorded in Crossings and mismatch (doc/) |
| `make mismatch` | 200 mismatch samples of the offset bench at tt_1v20_27c, recorded in Crossings and mismatch (doc/) |
| `make plots` | redraws doc/ota_cmfb_layout.png from the built GDS |

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | the xschem leaves, each with its symbol |
| spice/ | the hand-written top level `sampler` |
| rtl/ | the wake-up sequencer |
| layout/ | the Magic script of the OTA core and the rule script |
| benches/ | one deck or command bench per group of rows, with its Tcl post script |
| scripts/ | the netlister, the synthesis script and the measurement procedures |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, kept out of signoff/ so that CI does not run it |
| tests/ | tests of the measurement code and the rule script, their cases and the planted faults |
| doc/ | the design review table, the crossings and the design notes |
