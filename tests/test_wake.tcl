source [file join $root scripts measure.tcl]
source [file join $root scripts wake.tcl]

# A run of 200 ns clock periods, ph2 high in the second half of each. PD is
# released at 405 ns; READY rises at the hold that starts at ready_hold. The
# output reaches final in the hold at settled_hold and sits off by error
# volts before it.
proc run {ready_hold settled_hold final error {entry {}} {second_release {}}} {
    set time {}
    set columns {diff {} v(ready) {} v(pd) {} v(xdut.ph2) {}}
    for {set step 0} {$step <= 2600} {incr step} {
        set t [expr {$step * 1e-9}]
        set phase [expr {$step % 200}]
        set hold [expr {$step - $phase + 100}]
        set pd [expr {$step < 405 ? 1.2 : 0.0}]
        if {$entry ne {} && $step >= $entry} { set pd 1.2 }
        if {$second_release ne {} && $step >= $second_release} { set pd 0.0 }
        set ph2 [expr {$phase >= 100 ? 1.2 : 0.0}]
        set ready [expr {$pd == 0 && $step >= $ready_hold && ($entry eq {} || $step < $entry || ($second_release ne {} && $step >= $second_release + 800)) ? 1.2 : 0.0}]
        set diff [expr {$hold >= $settled_hold ? $final : $final + $error}]
        lappend time $t
        dict lappend columns diff $diff
        dict lappend columns v(ready) $ready
        dict lappend columns v(pd) $pd
        dict lappend columns v(xdut.ph2) $ph2
    }
    return [dict merge [dict create time $time] $columns]
}

test wake_first_settled_hold {
    set times [wake::release_times [run 1700 1500 0.4 0.01] 1.2]
    same [llength $times] 1
    near [lindex $times 0] [expr {1780e-9 - 405e-9}] 1e-12
}

test wake_later_hold_counts_not_earlier {
    set early [lindex [wake::release_times [run 1300 1100 0.4 0.01] 1.2] 0]
    set late [lindex [wake::release_times [run 1900 1100 0.4 0.01] 1.2] 0]
    near $early [expr {1380e-9 - 405e-9}] 1e-12
    near $late [expr {1980e-9 - 405e-9}] 1e-12
}

test wake_ready_before_settled_fails {
    fails {wake::release_times [run 1300 1500 0.4 0.005] 1.2} "*READY is high*"
}

test wake_small_error_inside_band_passes {
    set times [wake::release_times [run 1300 1500 0.4 0.0003] 1.2]
    near [lindex $times 0] [expr {1380e-9 - 405e-9}] 1e-12
}

test wake_negative_error_fails_too {
    fails {wake::release_times [run 1300 1500 -0.4 -0.001] 1.2} "*READY is high*"
}

test wake_never_ready_fails {
    fails {wake::release_times [run 9999 1100 0.4 0.0] 1.2} "*no hold with READY high*"
}

test wake_missing_column_fails {
    set table [dict remove [run 1700 1500 0.4 0.0] v(ready)]
    fails {wake::release_times $table 1.2}
}

test power_down_window_from_entry {
    set window [wake::power_down_window [run 1300 1100 0.4 0.0 1500 2400] 1.2]
    near [lindex $window 0] 1899.5e-9 1e-12
    near [lindex $window 1] 2394.5e-9 1e-12
}

test power_down_window_needs_entry {
    fails {wake::power_down_window [run 1300 1100 0.4 0.0] 1.2} "*never entered*"
}

test largest_between_either_sign {
    near [wake::largest_between {0 1 2 3 4} {0 -3 2 1 9} 0.5 3] 3 1e-12
    near [wake::largest_between {0 1 2 3 4} {0 3 -2 1 -9} 0.5 3] 3 1e-12
    near [wake::largest_between {0 1 2 3 4} {0 1 2 1 9} 0.5 3.5] 5 1e-12
}
