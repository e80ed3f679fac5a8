set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) function.dat]]
set time [measure::column $table time]
set diff [measure::column $table diff]
set level [measure::column $table level]
set supply [measure::column $table supply]
set lsb [expr {1.0 / 1024}]

# level k is sampled from 2.4 + 0.2 k us and read at the end of its hold
set inputs {}
set held {}
for {set k 0} {$k < 16} {incr k} {
    set start [expr {2.4e-6 + 0.2e-6 * $k}]
    lappend inputs [measure::interpolate $time $level [expr {$start + 0.05e-6}]]
    lappend held [measure::interpolate $time $diff [expr {$start + 0.195e-6}]]
}

set fit [measure::line_fit $inputs $held]
measure::figure inl_lsb [expr {[measure::inl $inputs $held] / $lsb}]
measure::figure gain [lindex $fit 0]
measure::figure fit_offset_mv [expr {[lindex $fit 1] * 1e3}]
measure::figure power_uw [expr {$env(SIGNOFF_VDD) * [measure::mean_between $time $supply 2.4e-6 5.6e-6] * 1e6}]
