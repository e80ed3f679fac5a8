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

RESULTS_TABLE

## Use

Two commands set up and run everything on a fresh machine with the tools of `.ci/run` installed:

| Command | What it does |
|---|---|
| `make signoff` | netlists the xschem cells, synthesises the sequencer and runs `signoff run` on each configuration in signoff/ |
| `make test` | runs the tests of the measurement code; its last line is `N passed, N failed` |

The project needs `signoff`, its sign-off tool, on the PATH. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list, signoff/pending, which CI prints. While designing, `signoff sim signoff/sampler.toml BENCH --corner tt_1v20_27c` runs one bench at one corner.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | the xschem leaves, each with its symbol |
| spice/ | the hand-written top level `sampler` |
| rtl/ | the wake-up sequencer |
| benches/ | one deck or command bench per group of rows, with its Tcl post script |
| scripts/ | the netlister, the synthesis script and the measurement procedures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | the design review table and the design notes |
