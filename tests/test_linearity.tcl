source [file join $root scripts measure.tcl]

# line_fit
test fit_exact_line {
    lassign [measure::line_fit {0 1 2 3} {-2 1 4 7}] slope intercept
    near $slope 3 1e-12
    near $intercept -2 1e-12
}

test fit_falling_line_unordered {
    # input levels come in bit-reversed order
    set xs {0 8 4 12 2 10 6 14}
    set ys [lmap x $xs {expr {0.5 - 0.25 * $x}}]
    lassign [measure::line_fit $xs $ys] slope intercept
    near $slope -0.25 1e-12
    near $intercept 0.5 1e-12
}

test fit_noisy_line {
    # symmetric residuals +d -d -d +d leave the line where it was
    lassign [measure::line_fit {0 1 2 3} {1.1 2.9 4.9 7.1}] slope intercept
    near $slope 2 1e-12
    near $intercept 1 1e-12
}

test fit_bad_input {
    fails {measure::line_fit {1 1 1} {0 1 2}} "*same*"
    fails {measure::line_fit {1} {0}} "*at least 2*"
    fails {measure::line_fit {0 1 2} {0 1}} "*differ in length*"
    fails {measure::line_fit {0 1 2} {0 nan 2}} "*not a finite*"
    fails {measure::line_fit {0 1 2} {0 {} 2}} "*not a finite*"
}

# inl
test inl_straight {
    near [measure::inl {0 1 2 3 4} {0.1 1.1 2.1 3.1 4.1}] 0 1e-12
}

test inl_quadratic_bow {
    # y = x + c (x - 8)^2 on 0..16: the fit keeps slope 1, the residual is
    # c ((x - 8)^2 - 24), largest at the ends, 40 c
    set xs {}
    for {set x 0} {$x <= 16} {incr x} {
        lappend xs $x
    }
    set ys [lmap x $xs {expr {$x + 0.01 * ($x - 8) ** 2}}]
    near [measure::inl $xs $ys] 0.4 1e-9
    lassign [measure::line_fit $xs $ys] slope intercept
    near $slope 1 1e-12
    near $intercept 0.24 1e-9
    set shuffled {8 0 16 4 12 2 14 6 10 1 15 3 13 5 11 7 9}
    near [measure::inl $shuffled [lmap x $shuffled {expr {$x + 0.01 * ($x - 8) ** 2}}]] 0.4 1e-9
}

test inl_downward_bow {
    # the same bow turned over gives the same size
    set xs {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
    set ys [lmap x $xs {expr {2 * $x - 0.01 * ($x - 8) ** 2}}]
    near [measure::inl $xs $ys] 0.4 1e-9
}

test inl_single_outlier {
    # one point off by 1 among five on a line: residual 0.8 at that point
    near [measure::inl {0 1 2 3 4} {0 1 3 3 4}] 0.8 1e-12
}

test inl_bad_input {
    fails {measure::inl {0 1} {0 1}} "*at least 3*"
    fails {measure::inl {0 1 2} {0 1}} "*differ in length*"
    fails {measure::inl {0 1 2} {0 1 Inf}} "*not a finite*"
    fails {measure::inl {2 2 2} {0 1 2}} "*same*"
}

# worst
test worst_both_orders {
    same [measure::worst {1 5 3} max] 5
    same [measure::worst {5 1 3} max] 5
    same [measure::worst {3 1 5} max] 5
    same [measure::worst {1 5 3} min] 1
    same [measure::worst {5 3 1} min] 1
}

test worst_negative {
    same [measure::worst {-2 -7} max] -2
    same [measure::worst {-7 -2} max] -2
    same [measure::worst {-2 -7} min] -7
    same [measure::worst {-7 -2} min] -7
}

test worst_single {
    same [measure::worst {0.42} max] 0.42
}

test worst_bad_input {
    fails {measure::worst {} max} "*at least 1*"
    fails {measure::worst {1 2} largest} "*max or min*"
    fails {measure::worst {1 nan 2} max} "*not a finite*"
    fails {measure::worst {1 -inf} min} "*not a finite*"
    fails {measure::worst {1 two} max} "*not a finite*"
}
