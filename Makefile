CELLS := tgate sampling clockgen ota cmfb ota_cmfb bias
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# layout/ is also a folder, so its target must be phony to be made at all
.PHONY: all cells rtl flow layout rules test signoff crossings mismatch mismatch_gain1 mismatch_gain4 linearity plots clean

all: signoff

cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%/*.sch cells/%/*.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $* build/cells

rtl: build/rtl/sequencer.spice

build/rtl/sequencer.spice: rtl/sequencer.sv scripts/synth.tcl scripts/gates.tcl
	tclsh scripts/synth.tcl build/rtl

# the stock OpenROAD flow on the sequencer, in build/flow; signoff runs the
# same script as the bench flow, in its own folder
flow:
	env -u SIGNOFF_DIR tclsh flow/flow.tcl

layout: build/layout/ota_cmfb.gds

# Magic goes on after an error in the script, so the GDS is removed first and
# its absence fails the build
build/layout/ota_cmfb.gds: layout/ota_cmfb.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/ota_cmfb.tcl </dev/null >build/layout/ota_cmfb.log 2>&1 && test -s $@ \
		|| { cat build/layout/ota_cmfb.log; exit 1; }

test:
	tclsh tests/run.tcl

signoff: cells rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

rules: layout
	tclsh layout/rules.tcl build/layout/ota_cmfb.gds ota_cmfb

# crossings of the ranges, outside CI; ss_1v14_m40c is a CI corner
CROSSINGS := ss_1v26_m40c ff_1v14_85c ss_1v14_m40c_bcs ff_1v26_85c_wcs
CROSSING_BENCHES := bias_start ota_ac stability dtmos settle wakeup function

crossings: $(CROSSINGS:%=build/crossings/%.log)

# make -j4 crossings runs the corners side by side
build/crossings/%.log: cells rtl layout
	mkdir -p build/crossings
	signoff sim crossings/sampler.toml $(CROSSING_BENCHES) --corner $* -j 2 \
		--out build/crossings/$* 2>&1 | tee $@.part
	mv $@.part $@

# make -k mismatch runs the gain-4 part even when a run of the first fails
mismatch: mismatch_gain1 mismatch_gain4

mismatch_gain1: cells rtl layout
	rm -rf build/mismatch
	signoff sim signoff/sampler.toml offset --corner tt_1v20_27c --samples 200 --seed 1 -j 8 \
		--out build/mismatch 2>&1 | tee build/mismatch.log

mismatch_gain4: cells rtl layout
	rm -rf build/mismatch_gain4
	signoff sim signoff/sampler.toml offset_gain4 --corner tt_1v20_27c --samples 200 --seed 1 -j 8 \
		--out build/mismatch_gain4 2>&1 | tee build/mismatch_gain4.log

# the model's parameters at each corner from the model bench, then 1024 codes
linearity: cells rtl layout
	mkdir -p build
	signoff sim signoff/sampler.toml model --corner tt_1v20_27c,ss_1v14_m40c,ff_1v26_85c -j 3 \
		--out build/linearity 2>&1 | tee build/linearity.log
	tclsh scripts/linearity.tcl build/linearity 2>&1 | tee -a build/linearity.log

# the curves come from the runs of the last make signoff
plots: layout
	$(MAGIC) doc/ota_cmfb_layout.tcl </dev/null
	tclsh doc/plots.tcl build/signoff/sampler

clean:
	rm -rf build

