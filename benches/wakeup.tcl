set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts wake.tcl]

set vdd $env(SIGNOFF_VDD)
set runs {
    wakeup_after_rise.dat {after_rise before_rise}
    wakeup_mid_ph1.dat {mid_ph1}
    wakeup_after_fall.dat {after_fall}
}

set worst {}
foreach {file names} $runs {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) $file]]
    set times [wake::release_times $table $vdd]
    if {[llength $times] != [llength $names]} {
        error "wakeup: $file has [llength $times] wake-ups, expected [llength $names]"
    }
    foreach name $names wake $times {
        measure::figure wake_${name}_ns [expr {$wake * 1e9}]
        lappend worst $wake
    }
}
measure::figure wake_ns [expr {[measure::worst $worst max] * 1e9}]

# power-down entered from active, in the first run
set table [measure::read_table [file join $env(SIGNOFF_DIR) wakeup_after_rise.dat]]
lassign [wake::power_down_window $table $vdd] from to
set time [measure::column $table time]
measure::figure pd_ua [expr {[measure::mean_between $time [measure::column $table supply] $from $to] * 1e6}]
foreach {figure columns} {pd_sum_mv {sump_offset sumn_offset} pd_out_mv {outp_offset outn_offset}} {
    set largest {}
    foreach column $columns {
        lappend largest [wake::largest_between $time [measure::column $table $column] $from $to]
    }
    measure::figure $figure [expr {[measure::worst $largest max] * 1e3}]
}
