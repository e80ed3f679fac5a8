namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable failure_line {^FAIL \S+ at [0-9]+\.[0-9]+ ns: \S.*$}
    variable unknown_line {^unknown \S+ at [0-9]+\.[0-9]+ ns$}
}
source [file join $logic::root scripts bench.tcl]

# The count N of a bench's closing line "NAME = N". Every other line must
# match detail, one for each thing counted, and come before it.
proc logic::count {text name detail} {
    set count ""
    set details 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[regexp "^$name = (.*)\$" $line -> value]} {
            if {$count ne ""} { error "$name printed twice" }
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} { error "$name is [list $value], not a count" }
            set count $value
        } elseif {$count ne ""} {
            error "a line after $name: [list $line]"
        } elseif {[regexp $detail $line]} {
            incr details
        } else {
            error "unparsed line [list $line]"
        }
    }
    if {$count eq ""} { error "no line $name" }
    if {$details != $count} { error "$name = $count, but $details lines report one" }
    return $count
}

# Compiles sources with top in folder, runs it, and returns what it printed.
# vvp must exit with 0 and write nothing on stderr.
proc logic::simulate {folder top sources {options {}}} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set paths {}
    foreach source $sources {
        lappend paths [file normalize [file join $root $source]]
    }
    set program [file join $folder $top.vvp]
    run_logged [file join $folder compile.log] iverilog -g2012 -o $program -s $top {*}$options {*}$paths

    set output [file join $folder run.log]
    set errors [file join $folder run.err]
    if {[catch {exec vvp -n $program > $output 2> $errors}]} {
        error "vvp $top failed, see $output:\n[slurp $errors]"
    }
    if {[string trim [slurp $errors]] ne ""} {
        error "vvp $top wrote on stderr:\n[slurp $errors]"
    }
    return [slurp $output]
}

# The gate netlist of scripts/synth.tcl, under the name sequencer_gates, and
# Icarus models of the kit's cells read from the typical Liberty. Yosys can't
# model the clock gate's state table, so rtl/sg13g2_lgcp_1.sv stands in for it.
proc logic::gates {folder} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    run_logged [file join $folder synth.log] tclsh [file join $root scripts synth.tcl] $folder

    set commands [list \
        "read_json [file join $folder sequencer.json]" \
        "rename sequencer sequencer_gates" \
        "write_verilog -noattr [file join $folder gates.v]" \
        "design -reset" \
        "read_liberty -ignore_miss_func $liberty" \
        "write_verilog -noattr [file join $folder cells.v]"]
    run_logged [file join $folder models.log] yosys -q -p [join $commands "; "]

    # the model sets the counts, which the netlist has fixed at the RTL's defaults
    set channel [open [file join $folder sequencer.sv] w]
    puts $channel [join {
        "module sequencer #("
        "    parameter int BIAS_CYCLES = 1,"
        "    parameter int SETTLE_CYCLES = 1"
        ") ("
        "    input logic clk,"
        "    input logic pd,"
        "    input logic gain1,"
        "    input logic gain0,"
        "    output logic bias_en,"
        "    output logic clk_en,"
        "    output logic cmfb_rst,"
        "    output logic ready,"
        "    output logic fb1,"
        "    output logic fb23"
        ");"
        "    sequencer_gates gates (.*);"
        "endmodule"
    } \n]
    close $channel
    return [lmap name {sequencer.sv gates.v cells.v} { file join $folder $name }]
}

proc logic::main {} {
    variable root
    variable failure_line
    variable unknown_line
    cd $root
    foreach tool {iverilog vvp yosys} {
        if {[auto_execok $tool] eq ""} { error "$tool is not installed" }
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set work [file join $root build logic]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} { set work [file normalize $::env(SIGNOFF_DIR)] }
    file mkdir $work
    set sequencer {rtl/sequencer.sv rtl/sg13g2_lgcp_1.sv}

    # the product's counts, then two that run the counter
    set failures 0
    foreach {bias settle} {1 1 3 2 2 4} {
        set text [logic::simulate [file join $work bench_${bias}_$settle] logic_bench \
            [list benches/logic_bench.sv model/sampler.sv {*}$sequencer] \
            [list -Plogic_bench.BIAS_CYCLES=$bias -Plogic_bench.SETTLE_CYCLES=$settle]]
        set count [logic::count $text failures $failure_line]
        puts "logic: $count failed checks with $bias bias and $settle settling cycles"
        incr failures $count
    }

    # reset test on the RTL and on the gate netlist
    set text [logic::simulate [file join $work reset_rtl] reset_bench \
        [list benches/reset_bench.sv model/sampler.sv {*}$sequencer]]
    set rtl [logic::count $text reset_unknowns $unknown_line]
    set netlist [logic::gates [file join $work gates]]
    set text [logic::simulate [file join $work reset_gates] reset_bench \
        [list benches/reset_bench.sv model/sampler.sv {*}$netlist rtl/sg13g2_lgcp_1.sv]]
    set gates [logic::count $text reset_unknowns $unknown_line]
    puts "logic: $rtl unknown outputs after power-down on the RTL, $gates on the gate netlist"

    puts "failures = $failures"
    puts "reset_unknowns = [expr {$rtl + $gates}]"
}

script_main logic logic::main
