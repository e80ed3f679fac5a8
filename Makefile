CELLS := tgate sampling clockgen ota cmfb ota_cmfb bias
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cells rtl test signoff clean

all: signoff

cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%/*.sch cells/%/*.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $* build/cells

rtl: build/rtl/sequencer.spice

build/rtl/sequencer.spice: rtl/sequencer.sv scripts/synth.tcl scripts/gates.tcl
	tclsh scripts/synth.tcl build/rtl

test:
	tclsh tests/run.tcl

signoff: cells rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
