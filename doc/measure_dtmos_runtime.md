# Run time of the dtmos bench

The dtmos bench was planned to finish in about two minutes on one core. It does not. Its 4.47 us transient of the whole sampler took 4 min 27 s at tt_1v20_27c (`signoff sim build/scratch_measure/measure.toml dtmos --corner tt_1v20_27c`, one core), with 17226 time points written.

The cost is device evaluation. In an earlier run of the same deck on stand-ins of the core, the bias and the sequencer, with the real clock generator and sampling network, ngspice spent 169 s of 188 s of transient analysis loading the matrix and about 10 s factoring it, over 65000 iterations at 21000 time points, 3800 of them rejected. The sampler holds 447 MOS devices when flattened, and 256 of them are in the sequencer's gate netlist and 108 in the clock generator. A maximum step of 1 ns cut the stand-in run by only 14% (from 194 s to 168 s), so the logic edges around each clock edge, not the 0.5 ns maximum, set most of the steps.

The bench keeps the stimulus, the 0.5 ns maximum step and the 1 ns print step of its plan, since none of them is the cause. Its configuration entry allows 10 minutes. A shorter run would need fewer devices in the logic that acts during the run, and that is a choice of the sequencer, not of this bench.
