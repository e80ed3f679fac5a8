set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) settle.dat]]
set time [measure::column $table time]
set diff [measure::column $table diff]
set ph2 [measure::column $table ph2]
set vdd $env(SIGNOFF_VDD)

# the stretched hold starts at the ph2 edge near 1.9 us
set starts {}
foreach edge [measure::crossings $time $ph2 [expr {$vdd / 2}] rise] {
    if {$edge > 1.85e-6 && $edge < 1.95e-6} { lappend starts $edge }
}
if {[llength $starts] != 1} { error "settle: expected one ph2 edge near 1.9 us, found [llength $starts]" }
set start [lindex $starts 0]

set final [measure::interpolate $time $diff 2.89e-6]
set band [expr {0.0005 * abs($final)}]
set settle [measure::settle_time $time $diff $final $band $start]
set previous [measure::interpolate $time $diff 1.79e-6]

measure::figure settle_ns [expr {$settle * 1e9}]
measure::figure final_v $final
measure::figure previous_hold_v $previous
measure::figure gain_error_pct [expr {($final / 0.5 - 1) * 100}]
