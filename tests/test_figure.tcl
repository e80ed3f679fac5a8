# Each case prints through a separate tclsh, which is how a bench prints.
proc printed {name value} {
    global root
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_figure_[pid].tcl]
    set channel [open $path w]
    puts $channel [list source [file join $root scripts measure.tcl]]
    puts $channel [list measure::figure $name $value]
    close $channel
    set failed [catch {exec [info nameofexecutable] $path 2>@1} output]
    file delete $path
    if {$failed} {
        error $output
    }
    return $output
}

test figure_format {
    same [printed vsg_max_v 0.4123456789] "vsg_max_v = 0.4123457"
    same [printed settle_ns 47] "settle_ns = 47"
    same [printed body_pct 1.25e-3] "body_pct = 0.00125"
    same [printed offset_mv -3.5] "offset_mv = -3.5"
}

test figure_keeps_small_values {
    same [printed pd_ua 1.234567e-7] "pd_ua = 1.234567e-07"
}

test figure_not_finite {
    fails {printed pm_deg nan} "*no finite value*"
    fails {printed pm_deg inf} "*no finite value*"
    fails {printed pm_deg -Inf} "*no finite value*"
    fails {printed pm_deg {}} "*no finite value*"
    fails {printed pm_deg 12abc} "*no finite value*"
}

test figure_bad_name {
    fails {printed {vsg max} 0.4} "*not an identifier*"
    fails {printed 2pm 60} "*not an identifier*"
    fails {printed {} 60} "*not an identifier*"
}
