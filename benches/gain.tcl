set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) gain.dat]]
set time [measure::column $table time]
set diff [measure::column $table diff]
set level [measure::column $table level]
set ready [measure::column $table ready]
set ph2 [measure::column $table ph2]
set supply [measure::column $table supply]
set vdd $env(SIGNOFF_VDD)
set lsb [expr {1.0 / 1024}]
set period 0.2e-6

# a sample taken from start is read 5 ns before the end of its hold
proc held {start} {
    global time diff
    return [measure::interpolate $time $diff [expr {$start + 0.195e-6}]]
}

proc sampled {start} {
    global time level
    return [measure::interpolate $time $level [expr {$start + 0.05e-6}]]
}

foreach read [list 1.795e-6 6.795e-6] {
    if {[measure::interpolate $time $ready $read] < $vdd / 2} {
        error "READY is low at [format %.4g $read] s"
    }
}

# eight levels at each gain
set errors {}
set inls {}
set powers {}
set fits {}
foreach gain {2 4} first {1.6e-6 3.2e-6} {
    set inputs {}
    set outputs {}
    for {set k 0} {$k < 8} {incr k} {
        set start [expr {$first + $k * $period}]
        lappend inputs [sampled $start]
        lappend outputs [held $start]
    }
    lassign [measure::line_fit $inputs $outputs] slope intercept
    dict set fits $gain [list $slope $intercept]
    set error [expr {($slope / $gain - 1) * 100}]
    set inl [expr {[measure::inl $inputs $outputs] / $lsb}]
    set power [expr {$vdd * [measure::mean_between $time $supply $first [expr {$first + 8 * $period}]] * 1e6}]
    measure::figure gain${gain}_ratio $slope
    measure::figure gain${gain}_error_pct $error
    measure::figure gain${gain}_offset_mv [expr {$intercept * 1e3}]
    measure::figure gain${gain}_inl_lsb $inl
    measure::figure gain${gain}_power_uw $power
    lappend errors [expr {abs($error)}]
    lappend inls $inl
    lappend powers $power
}
measure::figure gain_error_pct [measure::worst $errors max]
measure::figure gain_inl_lsb [measure::worst $inls max]
measure::figure gain_power_uw [measure::worst $powers max]

# step in hold at gain 4, from the ph2 edge near 5.1 us to the end of the
# stretched hold at 5.4 us
set starts {}
foreach edge [measure::crossings $time $ph2 [expr {$vdd / 2}] rise] {
    if {$edge > 5.05e-6 && $edge < 5.15e-6} {
        lappend starts $edge
    }
}
if {[llength $starts] != 1} {
    error "expected one ph2 edge near 5.1 us, found [llength $starts]"
}
set final [measure::interpolate $time $diff 5.39e-6]
set last [lsearch -sorted -real -bisect $time 5.39e-6]
set settle [measure::settle_time [lrange $time 0 $last] [lrange $diff 0 $last] $final \
    [expr {0.0005 * abs($final)}] [lindex $starts 0]]
measure::figure gain_step_previous_v [held 4.8e-6]
measure::figure gain_step_final_v $final
measure::figure gain_settle_ns [expr {$settle * 1e9}]

# First hold after each change of gain against the third, with the same
# input; the change itself falls in the hold before.
set changes {}
foreach first {5.6e-6 6.2e-6} {
    set after [held $first]
    set final [held [expr {$first + 2 * $period}]]
    if {abs($final) < 0.1} {
        error "the held value after the change at [format %.3g $first] s is [format %.4g $final] V"
    }
    lappend changes [expr {abs($after - $final) / abs($final) * 100}]
}
measure::figure gain_change_to_1_pct [lindex $changes 0]
measure::figure gain_change_to_2_pct [lindex $changes 1]
measure::figure gain_change_error_pct [measure::worst $changes max]

# The gain pins change in the middle of the hold of the sample at 5.4 us,
# which must still be held at gain 4.
lassign [dict get $fits 4] slope intercept
set expected [expr {$slope * [sampled 5.4e-6] + $intercept}]
measure::figure gain_change_hold_lsb [expr {([held 5.4e-6] - $expected) / $lsb}]

# FB1 and FB23 must change while ph2 is low: the margin is the time since
# ph2 fell, or less the time until it falls where ph2 is still high. The
# first load of the register, with the clock generator still at rest in
# ph1, has no ph2 edge before it.
set phase [measure::column $table ph2]
set falls [measure::crossings $time $phase [expr {$vdd / 2}] fall]
set margins {}
foreach name {fb1 fb23} {
    set values [measure::column $table $name]
    foreach edge [concat [measure::crossings $time $values [expr {$vdd / 2}] rise] \
            [measure::crossings $time $values [expr {$vdd / 2}] fall]] {
        set before {}
        set after {}
        foreach fall $falls {
            if {$fall <= $edge} {
                set before $fall
            } elseif {$after eq ""} {
                set after $fall
            }
        }
        if {[measure::interpolate $time $phase $edge] > $vdd / 2} {
            if {$after eq ""} {
                error "$name changes at [format %.4g $edge] s in a hold that never ends"
            }
            lappend margins [expr {($edge - $after) * 1e9}]
        } elseif {$before ne ""} {
            lappend margins [expr {($edge - $before) * 1e9}]
        }
    }
}
if {[llength $margins] < 4} {
    error "FB1 and FB23 change [llength $margins] times after ph2 first ran, where the gain changes call for 4"
}
measure::figure gain_switch_margin_ns [measure::worst $margins min]
