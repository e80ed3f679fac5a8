# Integer division in the measurement procedures

The first version of `measure::phase_margin` returned 90 degrees for a loop gain that falls from 5 dB to -5 dB between two points whose phases are -90 and -120 degrees, where the answer is 75 degrees. The case `margin_first_crossing` in `tests/test_phase_margin.tcl` found it. Its gains were typed as integers, and Tcl's `expr` divides two integers as integers, so the share of the interval, 5 / 10, became 0 and the phase at the crossing was that of the first point.

The same fault sat in `interpolate`, `crossings`, `settle_time` and `mean_between`, which divide differences of their inputs. Benches pass floating-point values read from ngspice and were not affected, but a table of input levels or a test typed as whole numbers would have been. Every such division now converts its divisor with `double()`, and the case `interpolate_whole_numbers` in `tests/test_waveform.tcl` checks interpolation and crossings on integer data.
