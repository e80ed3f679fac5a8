source [file join $root scripts measure.tcl]

# expression is in t, with tau set to 2 ns
proc sampled {expression first last count} {
    set tau 2e-9
    set xs {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$first + ($last - $first) * $i / double($count - 1)}]
        lappend xs $t
        lappend ys [expr $expression]
    }
    return [list $xs $ys]
}

# interpolate
test interpolate_line {
    set xs {0 1 2 4}
    set ys {0 10 30 10}
    near [measure::interpolate $xs $ys 0.5] 5 1e-12
    near [measure::interpolate $xs $ys 1.5] 20 1e-12
    near [measure::interpolate $xs $ys 3] 20 1e-12
    near [measure::interpolate $xs $ys 4] 10 1e-12
    near [measure::interpolate $xs $ys 0] 0 1e-12
}

test interpolate_many_points {
    set values [measure::interpolate {0 1 2} {0 -2 -6} {0.25 1.5 2}]
    same [llength $values] 3
    near [lindex $values 0] -0.5 1e-12
    near [lindex $values 1] -4 1e-12
    near [lindex $values 2] -6 1e-12
}

test interpolate_whole_numbers {
    near [measure::interpolate {0 2} {0 1} 1] 0.5 1e-12
    near [measure::crossings {0 2} {0 1} 0.25 either] 0.5 1e-12
    near [measure::crossings {0 4} {3 0} 2 fall] [expr {4 / 3.0}] 1e-12
}

test interpolate_repeated_time {
    # a breakpoint written twice: the later row holds at that time
    set xs {0 1 1 2}
    set ys {0 1 5 7}
    near [measure::interpolate $xs $ys 1] 5 1e-12
    near [measure::interpolate $xs $ys 0.5] 0.5 1e-12
    near [measure::interpolate $xs $ys 1.5] 6 1e-12
}

test interpolate_falling_axis {
    fails {measure::interpolate {0 2 1 3} {0 1 2 3} 0.5} "*falls*"
}

test interpolate_flat_axis {
    fails {measure::interpolate {1 1} {0 1} 1} "*no interval*"
}

test interpolate_outside {
    fails {measure::interpolate {0 1 2} {0 1 2} 2.5} "*outside*"
    fails {measure::interpolate {0 1 2} {0 1 2} -0.1} "*outside*"
}

test interpolate_bad_input {
    fails {measure::interpolate {0 1 2} {0 1} 0.5} "*differ in length*"
    fails {measure::interpolate {0} {0} 0} "*at least 2*"
    fails {measure::interpolate {} {} 0} "*at least 2*"
    fails {measure::interpolate {0 1 2} {0 NaN 2} 0.5} "*not a finite*"
    fails {measure::interpolate {0 1 2} {0 Inf 2} 0.5} "*not a finite*"
    fails {measure::interpolate {0 x 2} {0 1 2} 0.5} "*not a finite*"
    fails {measure::interpolate {0 1 2} {0 1 2} abc} "*not a finite*"
    fails {measure::interpolate {0 1 2} {0 1 2} {}} "*no x*"
}

# crossings
test crossings_pulse {
    # up through 0.5 at 1.25, down through it at 3.75
    set xs {0 1 2 3 4 5}
    set ys {0 0 2 2 0 0}
    near [measure::crossings $xs $ys 0.5 rise] 1.25 1e-12
    near [measure::crossings $xs $ys 0.5 fall] 3.75 1e-12
    set both [measure::crossings $xs $ys 0.5 either]
    same [llength $both] 2
    near [lindex $both 0] 1.25 1e-12
    near [lindex $both 1] 3.75 1e-12
}

test crossings_level_matters {
    set xs {0 1 2 3 4 5}
    set ys {0 0 2 2 0 0}
    near [measure::crossings $xs $ys 1.5 rise] 1.75 1e-12
    near [measure::crossings $xs $ys 1.5 fall] 3.25 1e-12
}

test crossings_sine {
    lassign [sampled {sin(2 * 3.141592653589793 * $t)} 0 2 2001] xs ys
    set rises [measure::crossings $xs $ys 0.5 rise]
    set falls [measure::crossings $xs $ys 0.5 fall]
    same [llength $rises] 2
    same [llength $falls] 2
    near [lindex $rises 0] [expr {1 / 12.0}] 1e-4
    near [lindex $falls 0] [expr {5 / 12.0}] 1e-4
    near [lindex $rises 1] [expr {13 / 12.0}] 1e-4
}

test crossings_none {
    same [measure::crossings {0 1 2} {0 0.2 0.4} 0.5 rise] {}
    same [measure::crossings {0 1 2} {0 1 2} 0.5 fall] {}
}

test crossings_bad_input {
    fails {measure::crossings {0 1} {0 1} 0.5 up} "*rise, fall or either*"
    fails {measure::crossings {0 1} {0 1} x rise} "*not a finite*"
    fails {measure::crossings {0 1} {0 1 2} 0.5 rise} "*differ in length*"
    fails {measure::crossings {0 1} {0 nan} 0.5 rise} "*not a finite*"
    fails {measure::crossings {1 0} {0 1} 0.5 rise} "*falls*"
}

# settle_time
set tau 2e-9

test settle_first_order_rising {
    # 1 - exp(-t/tau) leaves the 1% band for the last time at tau ln(100)
    lassign [sampled {1 - exp(-$t / $tau)} 0 40e-9 4001] xs ys
    near [measure::settle_time $xs $ys 1.0 0.01 0] [expr {$tau * log(100)}] 2e-12
    near [measure::settle_time $xs $ys 1.0 0.01 2e-9] [expr {$tau * log(100) - 2e-9}] 2e-12
    near [measure::settle_time $xs $ys 1.0 0.001 0] [expr {$tau * log(1000)}] 2e-12
}

test settle_first_order_falling {
    # the same from above, toward a negative final value
    lassign [sampled {-0.5 + exp(-$t / $tau)} 0 40e-9 4001] xs ys
    near [measure::settle_time $xs $ys -0.5 0.01 0] [expr {$tau * log(100)}] 2e-12
}

test settle_ringing_last_leaving {
    # a decaying cosine leaves the band last on its last peak outside it
    lassign [sampled {1 + exp(-$t / 10e-9) * cos(2 * 3.141592653589793 * $t / 10e-9)} 0 200e-9 20001] xs ys
    set settled [measure::settle_time $xs $ys 1.0 0.01 0]
    set band_end [expr {10e-9 * log(100)}]
    if {$settled > $band_end || $settled < $band_end - 10e-9} {
        error "last leaving $settled is not within the last period before $band_end"
    }
    set index [expr {round($settled / 10e-12)}]
    near [expr {abs([lindex $ys $index] - 1)}] 0.01 2e-4
}

test settle_never_leaves {
    same [measure::settle_time {0 1 2 3} {1 1.001 0.999 1} 1 0.01 0] 0.0
    same [measure::settle_time {0 1 2 3} {5 1.001 0.999 1} 1 0.01 1] 0.0
}

test settle_from_inside_a_step {
    # outside until 2, then inside; measured from 1.5 the answer is 0.5
    near [measure::settle_time {0 2 2 5} {0 0 1 1} 1 0.01 1.5] 0.5 1e-12
}

test settle_never_settles {
    lassign [sampled {1 - exp(-$t / $tau)} 0 4e-9 401] xs ys
    fails {measure::settle_time $xs $ys 1.0 0.01 0} "*never settled*"
}

test settle_bad_input {
    fails {measure::settle_time {0 1 2} {1 1 1} 1 0 0} "*positive*"
    fails {measure::settle_time {0 1 2} {1 1 1} 1 -0.1 0} "*positive*"
    fails {measure::settle_time {0 1 2} {1 1 1} 1 0.1 3} "*outside*"
    fails {measure::settle_time {0 1 2} {1 1 1} 1 0.1 2} "*no data after*"
    fails {measure::settle_time {0 1 2} {1 1} 1 0.1 0} "*differ in length*"
    fails {measure::settle_time {0 1 2} {1 nan 1} 1 0.1 0} "*not a finite*"
    fails {measure::settle_time {0 1 2} {1 1 1} abc 0.1 0} "*not a finite*"
}

# mean_between
test mean_trapezoid {
    set xs {0 1 3 4}
    set ys {0 2 2 0}
    near [measure::mean_between $xs $ys 0 4] 1.5 1e-12
    near [measure::mean_between $xs $ys 0.5 3.5] [expr {5.5 / 3}] 1e-12
    near [measure::mean_between $xs $ys 1 3] 2 1e-12
    near [measure::mean_between $xs $ys 3 4] 1 1e-12
}

test mean_time_weighted {
    # uneven steps: a plain average of the samples would give 5
    set xs {0 0.1 0.2 10}
    set ys {10 10 0 0}
    near [measure::mean_between $xs $ys 0 10] [expr {1.5 / 10}] 1e-12
}

test mean_sine_period {
    lassign [sampled {0.3 + sin(2 * 3.141592653589793 * $t)} 0 3 3001] xs ys
    near [measure::mean_between $xs $ys 0.5 2.5] 0.3 1e-5
    near [measure::mean_between $xs $ys 0 0.5] [expr {0.3 + 2 / 3.141592653589793}] 1e-5
}

test mean_repeated_time {
    near [measure::mean_between {0 1 1 2} {0 0 4 4} 0 2] 2 1e-12
}

test mean_bad_input {
    fails {measure::mean_between {0 1 2} {0 1 2} 1 1} "*after*"
    fails {measure::mean_between {0 1 2} {0 1 2} 1.5 0.5} "*after*"
    fails {measure::mean_between {0 1 2} {0 1 2} 0 3} "*outside*"
    fails {measure::mean_between {0 1 2} {0 1 2} -1 1} "*outside*"
    fails {measure::mean_between {0 1 2} {0 1} 0 1} "*differ in length*"
    fails {measure::mean_between {0 1 2} {0 inf 2} 0 1} "*not a finite*"
}
