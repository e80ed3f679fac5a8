# Measurement procedures

The benches of the sampler are plain ngspice decks that write the vectors they need with `wrdata`, followed by a Tcl script that reads them and prints figures. The shared procedures are in `scripts/measure.tcl` (namespace `measure`), and the netlist walk that finds the DTMOS devices is in `scripts/dtmos.tcl` (namespace `dtmos`). A script loads them with `source [file join $root scripts measure.tcl]`, where `$root` is the project root.

Every procedure raises a Tcl error on bad input and never returns a default value in its place. A missing file, an empty or garbled table, a token that is not a number, NaN or infinity, lists of unequal length, too few points and a request outside the data are all errors. A bench that lets such an error through exits non-zero, so its row fails rather than reading a made-up figure.

## Tables

A deck writes its vectors as follows, and `measure::read_table` returns a dict from column name to list of numbers.

```
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata $SIGNOFF_DIR/NAME.txt v(xdut.outp) v(xdut.outn) i(vdd)
.endc
```

`measure::column table name` accepts ngspice's spellings of one vector: `v(xdut.outp)`, `V(XDUT.OUTP)` and `xdut.outp` name the same column, as do `i(vdd)` and `vdd#branch`. An exact match wins over a loose one, and a loose name that fits two columns is an error.

A table without `wr_vecnames` has no header and is refused. Without `wr_singlescale`, or with a complex vector, ngspice repeats a column name, which is also refused. AC results must therefore be written as real vectors, for example `let gain = db(v(out))` and `let phase = 180/pi*cph(v(out))`.

## Time axis

An x list must never fall. It may repeat a value, because ngspice can write two rows at a breakpoint and ten printed digits can round two close time steps to one number. A repeated x is taken as a step of zero width, and a lookup exactly at that x returns the last row written there. A falling x is an error, since it only appears in a garbled or concatenated file.

## Procedures

| Procedure | Returns |
|---|---|
| `read_table path` | dict from column name to list |
| `column table name` | one column, looked up as described above |
| `interpolate xs ys x` | linear value at x; x may be a list of points, which checks the data once |
| `crossings xs ys level edge` | interpolated x of every crossing, edge `rise`, `fall` or `either`; an empty list when there is none |
| `settle_time xs ys final band from` | time from `from` to the last leaving of final +/- band, interpolated on the band edge; 0 when y never leaves after `from`; an error when the last point is outside the band |
| `mean_between xs ys x1 x2` | trapezoid mean over [x1, x2] of the piecewise-linear data |
| `line_fit xs ys` | least-squares `{slope intercept}`; x need not be sorted |
| `inl xs ys` | largest absolute residual from that fit, in units of y; at least three points |
| `worst values max` or `min` | largest or smallest value |
| `phase_margin freqs gain_db phase_deg` | 180 plus the phase at the first fall of the loop gain through 0 dB |
| `figure name value` | prints `name = value` with seven significant digits |

A point exactly at the level of `crossings` counts as above it, so a waveform that only touches the level from below gives one rise and one fall at the same x.

`phase_margin` takes the loop gain with the loop's own inversion removed, so its phase starts near 0 and falls. The first phase is brought into (-180, 180] and every later step is unwrapped to less than 180 degrees. Gain and phase are interpolated straight in log frequency between the two points around the crossing. A gain that starts below 0 dB or never falls through it is an error. The frequencies must rise strictly.

Tcl divides integers as integers. Every division in the procedures converts to double first, so integer data, as typed in a test or a table of levels, gives the same answer as floating-point data.

## DTMOS devices

`dtmos::find text top_instance top_subckt ?top_nets?` flattens a SPICE netlist and returns one dict per `sg13_lv_pmos` instance whose gate and bulk end on one net. Its keys are `path` (the instance path for `@n.PATH.nsg13_lv_pmos[isb]`) and `drain`, `gate`, `source` and `bulk` (flat node names for `v(...)`). The top subcircuit's ports resolve to `top_nets`, which default to the port names. A net that is a port at one level resolves to the net that it meets above, down to the top level, so a body tied to its gate only by the parent's wiring is found. Node `0` and `gnd` are ground, and `.global` nodes keep their names.

The reader folds case, joins `+` lines, drops `*` lines and `;` comments, and skips `.control` blocks. A second definition of a subcircuit is ignored, as ngspice ignores it, and is listed under `redefined` by `dtmos::parse`. Nested `.subckt` definitions are refused. A missing top subcircuit, a call to a subcircuit that is neither defined nor a kit device, a pin count that does not match and a subcircuit that calls itself are errors. `dtmos::missing text` lists the subcircuits that are called but not defined, and `dtmos::extract text names` copies named definitions out of a library.

## dtmos bench

`benches/dtmos.tcl` is a command bench that reports `vsg_max_v` and `body_pct`. It includes the signoff header, the cells' netlist, `spice/sampler.spice`, `build/rtl/sequencer.spice` and `benches/harness.spice`. Kit standard cells that none of the listed cells uses, such as the harness's inverters and the sequencer's gates, are not in the cells' netlist, so the bench copies their definitions from the kit's standard-cell SPICE library into `stdcells.spice` in its run folder. The bench's `cell` key must list every leaf of the sampler, since the netlist holds only the cells named there.

| Time | Stimulus |
|---|---|
| 0 | PD high, inputs at VDD/2, CLK rising at 50 ns and every 200 ns after, high for the first half |
| 200 ns | PD falls, 50 ns into a hold |
| 2450 ns | first held sample, at the first rising edge 2.2 us after the release |
| 200 ns each | -FS, +FS, -FS, +FS, +1.2 FS, -1.2 FS, INP at VDD with INN at VSS, the reverse, +FS, -FS |

Full scale is 0.25 V per side about VDD/2, and each new input starts 1 ns after the clock source's rising edge. The run ends 20 ns after the last hold, at 4.47 us, with a 0.5 ns maximum step and a 1 ns print step. The holds between READY and the first sample hold zero input and count as in range.

`vsg_max_v` is the largest `v(source) - v(gate)` of any DTMOS device over every time point of the run, power-down and rail holds included. `body_pct` is the largest `|isb| / |ids| x 100` of any DTMOS device, taken 1 ns before each rising CLK edge that ends a hold after READY, where that hold's input is within full scale. The over-range and rail holds are left out of `body_pct` and kept in `vsg_max_v`. Note that the ratio counts any junction current, reverse leakage included, so a DTMOS device that is off at the end of a hold (drain current in the femtoampere range) gives a large `body_pct` although its junction is reverse biased.

The bench writes its deck, `dtmos.log`, the two tables and `dtmos_report.txt`, which gives the worst value of each device and where it occurred, into `$SIGNOFF_DIR`. It exits with status 1 when ngspice fails or reports an error, when the run stops short, when READY never rises, and when no DTMOS device or no in-range hold is found. signoff reads every `name=value` line that a command prints as a figure, so the bench prints only its two figures on standard output and keeps everything else in its files.

## Tests

`tclsh tests/run.tcl` (or `make test`) runs every `tests/test_*.tcl` file in its own interpreter and ends with the line `N passed, N failed`. Its exit status is 1 when a case failed and 2 when no case ran. The table reader is tested against a file that ngspice writes from `tests/cases/rc_step.sp` during the test, and the netlist walk against the hand-written `tests/cases/dtmos_two_levels.spice`.
