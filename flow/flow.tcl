namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $flow::root scripts bench.tcl]

# The violations in a detailed router's DRC report: one "violation type:"
# block each, with its indented srcs and bbox lines. An empty report has none.
proc flow::drc_count {text} {
    set count 0
    set bbox 1
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {!$bbox} { error "DRC report: a violation without its bbox" }
            incr count
            set bbox 0
        } elseif {$count > 0 && [regexp {^\s} $line]} {
            if {[regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S} $line]} { set bbox 1 }
        } else {
            error "DRC report: unexpected line [list $line]"
        }
    }
    if {!$bbox} { error "DRC report: a violation without its bbox" }
    return $count
}

# {NAME VALUE ...} from the "flow_figure NAME VALUE" lines of the timing
# session: each of names once, each a finite number.
proc flow::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match flow_figure* $line]} continue
        if {![regexp {^flow_figure\s+(\S+)\s*(.*)$} $line -> name value]} { error "timing: garbled line [list $line]" }
        if {$name ni $names} { error "timing: unknown figure $name" }
        if {[dict exists $found $name]} { error "timing: $name printed twice" }
        if {![string is double -strict $value] || abs($value) >= 1e10} {
            error "timing: $name is [list $value], not a number (no constrained path?)"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "timing: no figure $name" }
    }
    return $found
}

# The worst (smallest) of some slacks.
proc flow::worst {values} {
    if {![llength $values]} { error "no slack to pick from" }
    return [tcl::mathfunc::min {*}$values]
}

proc flow::main {} {
    variable root
    cd $root
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} { error "$tool is not installed" }
    }
    set home /opt/orfs/flow
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} { set home $::env(FLOW_HOME) }
    if {![file isfile $home/Makefile]} { error "no ORFS Makefile in $home (FLOW_HOME)" }
    set work [file join $root build flow]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} { set work [file normalize $::env(SIGNOFF_DIR)] }

    # a fresh run each time: ORFS does not remake a stage when only the configuration changed
    foreach folder {logs objects reports results} { file delete -force [file join $work $folder] }
    file mkdir $work
    # abc hangs where TMPDIR is long or TERM unset
    set ::env(TMPDIR) /tmp
    if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} { set ::env(TERM) xterm }
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($name) }
    set make [list make -C $work -f $home/Makefile FLOW_HOME=$home DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work NUM_CORES=2 OR_SEED=1 \
        YOSYS_EXE=[auto_execok yosys] OPENROAD_EXE=[auto_execok openroad]]

    run_logged $work/flow.log {*}$make
    run_logged $work/timing.log {*}$make run RUN_SCRIPT=$root/flow/timing.tcl RUN_LOG_NAME_STEM=timing

    set figures [flow::figures [slurp $work/timing.log] \
        {setup_slow setup_fast hold_slow hold_fast antenna unrouted}]
    set drc [flow::drc_count [slurp $work/reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt]]
    dict with figures {
        puts "setup_slack_ns = [flow::worst [list $setup_slow $setup_fast]]"
        puts "hold_slack_ns = [flow::worst [list $hold_slow $hold_fast]]"
        puts "violations = [expr {$drc + $antenna + $unrouted}]"
    }
}

script_main flow flow::main
