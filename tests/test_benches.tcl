source [file join $root scripts measure.tcl]

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    foreach row $rows { puts $channel [join $row "  "] }
    close $channel
}

# writes one data file in build/tests/CASE and runs the post script on it
proc post_case {script case file columns rows} {
    set directory [file join $::root build tests $case]
    file delete -force $directory
    file mkdir $directory
    if {$rows ne {}} { write_table [file join $directory $file] $columns $rows }
    return [run_post $script $directory]
}

proc run_post {script directory} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_VDD) 1.2
    set status [catch {exec tclsh [file join $::root benches $script] 2>@1} output]
    array set ::env $saved
    if {$status} { error $output }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# level j of 16 is sampled in cycle k, where j is k with its four bits reversed
proc function_rows {bow} {
    set order {0 8 4 12 2 10 6 14 1 9 5 13 3 11 7 15}
    set rows {}
    for {set step 0} {$step <= 5600} {incr step} {
        set t [expr {$step * 1e-9}]
        set cycle [expr {($step - 2400 + 50) / 200}]
        set cycle [expr {max(0, min(15, $cycle))}]
        set level [expr {-0.5 + [lindex $order $cycle] / 15.0}]
        set held 0.0
        set phase [expr {($step - 2400) % 200}]
        if {$step >= 2400 && $phase >= 100} {
            set sampled [expr {-0.5 + [lindex $order [expr {($step - 2400) / 200}]] / 15.0}]
            set held [expr {0.99 * $sampled + $bow * $sampled * $sampled}]
        }
        lappend rows [list $t $held $level 150e-6]
    }
    return $rows
}

# A bow c x^2 over the 16 levels leaves 0.15556 c at the ends of the fit.
test function_known_bow {
    set bow [expr {0.3 / 1024 / 0.155556}]
    set figures [post_case function.tcl function function.dat {time diff level supply} [function_rows $bow]]
    near [dict get $figures inl_lsb] 0.3 0.005
    near [dict get $figures gain] 0.99 0.001
    near [dict get $figures power_uw] 180 0.01
}

test function_straight_line {
    set figures [post_case function.tcl function_straight function.dat {time diff level supply} [function_rows 0.0]]
    near [dict get $figures inl_lsb] 0 1e-3
}

test function_missing_data_fails {
    fails {post_case function.tcl function_missing function.dat {} {}}
}

# The stretched hold starts at 1.9 us and settles as exp(-t/5 ns), so it
# enters the 0.05% band of 0.5 V after 5 ns ln(4000) = 41.47 ns.
proc settle_rows {tau} {
    set rows {}
    for {set step 0} {$step <= 29000} {incr step} {
        set t [expr {$step * 1e-10}]
        set ph2 [expr {($step % 2000 >= 1000 || $step >= 19000) && $step < 28990 ? 1.2 : 0.0}]
        if {$step < 19000} {
            set diff -0.5
        } else {
            set diff [expr {0.5 - exp(-($t - 1.9e-6) / $tau)}]
        }
        lappend rows [list $t $diff $ph2 1.2]
    }
    return $rows
}

test settle_known_time_constant {
    set figures [post_case settle.tcl settle settle.dat {time diff ph2 ready} [settle_rows 5e-9]]
    near [dict get $figures settle_ns] [expr {5 * log(4000)}] 0.2
}

test settle_twice_the_time_constant {
    set figures [post_case settle.tcl settle_slow settle.dat {time diff ph2 ready} [settle_rows 10e-9]]
    near [dict get $figures settle_ns] [expr {10 * log(4000)}] 0.3
}

test settle_garbled_data_fails {
    fails {post_case settle.tcl settle_garbled settle.dat {time diff ph2 ready} {{0 1 x 1} {1e-9 1 1 1}}}
}

# The gain bench's schedule: the start of each sample phase from 1.6 us, its
# differential input and its gain; the sample at 5 us is held until 5.4 us.
proc gain_schedule {} {
    set order {0 4 2 6 1 5 3 7}
    set schedule {}
    foreach gain {2 4} first {1.6e-6 3.2e-6} {
        for {set k 0} {$k < 8} {incr k} {
            set output [expr {-0.5 + [lindex $order $k] / 7.0}]
            lappend schedule [list [expr {$first + $k * 0.2e-6}] [expr {$output / $gain}] $gain]
        }
    }
    lappend schedule {4.8e-6 -0.125 4} {5.0e-6 0.125 4} {5.4e-6 -0.1 4}
    foreach start {5.6e-6 5.8e-6 6.0e-6} { lappend schedule [list $start 0.4 1] }
    foreach start {6.2e-6 6.4e-6 6.6e-6} { lappend schedule [list $start -0.2 2] }
    return $schedule
}

# errors: gain -> relative gain error; bow: gain -> c in c x^2 of the output;
# kick: relative error of the first hold after the change to gain 1
proc gain_rows {errors bow tau kick lag} {
    set schedule [gain_schedule]
    set rows {}
    for {set step 0} {$step <= 6800} {incr step} {
        set t [expr {$step * 1e-9}]
        set diff 0.0
        set input -0.25
        set ph2 0.0
        foreach entry $schedule {
            lassign $entry start value gain
            if {$t >= $start - 0.05e-6} { set input $value }
        }
        foreach entry $schedule {
            lassign $entry start value gain
            set end [expr {$start == 5.0e-6 ? 5.4e-6 : $start + 0.2e-6}]
            if {$t >= $start + 0.1e-6 - 1e-12 && $t < $end - 1e-12} {
                set ph2 1.2
                set error [expr {[dict exists $errors $gain] ? [dict get $errors $gain] : 0.0}]
                set curve [expr {[dict exists $bow $gain] ? [dict get $bow $gain] : 0.0}]
                set target [expr {$gain * (1 + $error) * $value}]
                set target [expr {$target + $curve * $target * $target}]
                if {$start == 5.6e-6} { set target [expr {$target * (1 + $kick)}] }
                set diff $target
                if {$start == 5.0e-6} {
                    set from [expr {-$target}]
                    set diff [expr {$target + ($from - $target) * exp(-($t - 5.1e-6) / $tau)}]
                }
            }
        }
        set fb1 [expr {($t < 3.2e-6 + $lag) || ($t >= 5.6e-6 + $lag) ? 1.2 : 0.0}]
        set fb23 [expr {($t < 0.65e-6) || ($t >= 5.6e-6 + $lag && $t < 6.2e-6 + $lag) ? 1.2 : 0.0}]
        set ready [expr {$t > 1.35e-6 ? 1.2 : 0.0}]
        lappend rows [list $t $diff $input $ready $ph2 $fb1 $fb23 250e-6]
    }
    return $rows
}

set gain_columns {time diff level ready ph2 fb1 fb23 supply}

test gain_known_errors {
    set rows [gain_rows {2 -0.01 4 -0.02} {} 5e-9 0.002 1e-9]
    set figures [post_case gain.tcl gain gain.dat $gain_columns $rows]
    near [dict get $figures gain2_error_pct] -1.0 0.001
    near [dict get $figures gain4_error_pct] -2.0 0.001
    near [dict get $figures gain_error_pct] 2.0 0.001
    near [dict get $figures gain_inl_lsb] 0 1e-3
    near [dict get $figures gain_settle_ns] [expr {5 * log(4000)}] 1.0
    near [dict get $figures gain_change_to_1_pct] 0.2 1e-6
    near [dict get $figures gain_change_error_pct] 0.2 1e-6
    near [dict get $figures gain_power_uw] 300 0.01
    near [dict get $figures gain_switch_margin_ns] 1.0 0.01
    near [dict get $figures gain_change_hold_lsb] 0 1e-3
}

test gain_worst_in_other_order {
    set rows [gain_rows {2 -0.02 4 -0.01} {} 10e-9 0.0 3e-9]
    set figures [post_case gain.tcl gain_swapped gain.dat $gain_columns $rows]
    near [dict get $figures gain_error_pct] 2.0 0.001
    near [dict get $figures gain_settle_ns] [expr {10 * log(4000)}] 1.0
    near [dict get $figures gain_change_error_pct] 0 1e-6
    near [dict get $figures gain_switch_margin_ns] 3.0 0.01
}

# a bow c y^2 over the eight outputs -0.5 + j/7 leaves c/7 at the ends of the fit
test gain_known_bow {
    set rows [gain_rows {} {4 0.01} 5e-9 0.0 1e-9]
    set figures [post_case gain.tcl gain_bow gain.dat $gain_columns $rows]
    near [dict get $figures gain4_inl_lsb] [expr {0.01 / 7 * 1024}] 0.01
    near [dict get $figures gain2_inl_lsb] 0 1e-3
    near [dict get $figures gain_inl_lsb] [expr {0.01 / 7 * 1024}] 0.01
}

test gain_switch_in_a_hold {
    set rows [gain_rows {} {} 5e-9 0.0 -20e-9]
    set figures [post_case gain.tcl gain_early gain.dat $gain_columns $rows]
    near [dict get $figures gain_switch_margin_ns] -20.0 0.01
}

test gain_missing_data_fails {
    fails {post_case gain.tcl gain_missing gain.dat {} {}}
}

test gain_missing_column_fails {
    set rows [lmap row [gain_rows {} {} 5e-9 0.0 1e-9] {lrange $row 0 end-1}]
    fails {post_case gain.tcl gain_short gain.dat [lrange $gain_columns 0 end-1] $rows}
}
