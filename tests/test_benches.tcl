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

# The stretched hold starts at 2.7 us and settles as exp(-t/5 ns), so it
# enters the 0.05% band of 0.5 V after 5 ns ln(4000) = 41.47 ns.
proc settle_rows {tau} {
    set rows {}
    for {set step 0} {$step <= 37000} {incr step} {
        set t [expr {$step * 1e-10}]
        set ph2 [expr {($step % 2000 >= 1000 || $step >= 27000) && $step < 36990 ? 1.2 : 0.0}]
        if {$step < 27000} {
            set diff -0.5
        } else {
            set diff [expr {0.5 - exp(-($t - 2.7e-6) / $tau)}]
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
