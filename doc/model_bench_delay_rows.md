# Delay rows of the model bench

The first run of the model bench with the delay sweep in its track deck (`signoff sim signoff/sampler.toml model --corner tt_1v20_27c`, before commit 6d7cb5f) failed with "a delay_row row holds 5 values". The deck echoed one row after each .ac run, and at 0.625 V the operating point needed gmin stepping, whose note ngspice writes unbuffered into the middle of the echoed line. The deck now gathers the rows in a variable and echoes them on one line after the sweep, and the bench reads that one line.
