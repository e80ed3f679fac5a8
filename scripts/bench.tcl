set bench_root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A tool's output goes to its log, and a failure quotes the end of it.
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set lines [split [string trimright [slurp $log]] \n]
        error "[lindex $args 0] failed; the end of $log:\n[join [lrange $lines end-20 end] \n]"
    }
}

# Runs a script's command when tclsh was started on the script itself, so
# that tests can source it; an error goes to stderr and the exit status.
proc script_main {name command} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
        return
    }
    if {[catch {uplevel #0 $command} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# ngspice runs in the deck's folder, where its wrdata files go
proc simulate {deck log} {
    set deck [file normalize $deck]
    set log [file normalize $log]
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed ($message), see $log"
    }
    set text [slurp $log]
    foreach pattern {{(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)simulation interrupted} {(?im)^\s*error}} {
        if {[regexp -- $pattern $text line]} {
            error "ngspice reports [list [string trim $line]], see $log"
        }
    }
}

# Kit standard cells that no listed cell uses (the harness's inverters, the
# sequencer's gates) are not in the simulated netlist. They are copied from
# the kit's library into the run folder, and the file's path is returned, or
# an empty string where none is missing.
proc standard_cells {text directory} {
    set library [file join [need PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set names [lsearch -all -inline -glob [dtmos::missing $text] sg13g2_*]
    if {[llength $names] == 0} {
        return ""
    }
    set path [file join $directory stdcells.spice]
    spill $path [dtmos::extract [slurp $library] $names]
    return $path
}

# A deck from a template in benches/, whose first line is its title: the kit
# header, the simulated netlist and the given files follow the title.
proc write_deck {template path {includes {}}} {
    set lines [split [slurp $template] \n]
    set deck [lindex $lines 0]\n
    foreach include [list [need SIGNOFF_HEADER] [need SIGNOFF_NETLIST] {*}$includes] {
        append deck ".include $include\n"
    }
    append deck [string map [list {$ROOT} $::bench_root] [join [lrange $lines 1 end] \n]]
    spill $path $deck
}
