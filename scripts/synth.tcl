#!/usr/bin/env tclsh
# usage: tclsh scripts/synth.tcl OUTDIR
# Synthesises rtl/sequencer.sv on the kit's typical Liberty and writes
# OUTDIR/sequencer.spice, a flat subcircuit of sg13g2 cells.

lassign $argv outdir
set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
file mkdir $outdir
set json [file join [file normalize $outdir] sequencer.json]

# abc hangs where TERM is unset or dumb and TMPDIR is long
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} { set ::env(TERM) xterm }

set commands [list \
    "read_liberty -lib $liberty" \
    "read_slang [file join $root rtl sequencer.sv]" \
    "synth -top sequencer" \
    "dfflibmap -liberty $liberty" \
    "opt_merge" \
    "abc -liberty $liberty" \
    "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
    "opt_clean -purge" \
    "write_json $json"]
exec yosys -q -l [file join $outdir yosys.log] -p [join $commands "; "] >@ stdout 2>@ stderr

exec tclsh [file join $root scripts gates.tcl] $json [file join $outdir sequencer.spice] >@ stdout 2>@ stderr
