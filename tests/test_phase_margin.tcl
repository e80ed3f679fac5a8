source [file join $root scripts measure.tcl]

set pi 3.141592653589793

# T = gain / product of (1 + j f/pole), 100 points a decade from 1 Hz
proc loop {gain poles {wrap 0}} {
    global pi
    set freqs {}
    set gains {}
    set phases {}
    for {set i 0} {$i <= 1000} {incr i} {
        set f [expr {10 ** ($i / 100.0)}]
        set magnitude $gain
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $f / $pole)}]
            set phase [expr {$phase - atan($f / $pole) * 180 / $pi}]
        }
        if {$wrap} {
            set phase [expr {atan2(sin($phase * $pi / 180), cos($phase * $pi / 180)) * 180 / $pi}]
        }
        lappend freqs $f
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases $phase
    }
    return [list $freqs $gains $phases]
}

# the exact margin, with the unity-gain frequency found by bisection
proc margin {gain poles} {
    global pi
    set low 1e-3
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $f / $pole)}]
        }
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($f / $pole) * 180 / $pi}]
    }
    return [expr {180 + $phase}]
}

test margin_single_pole {
    # gain 1000, pole 1 kHz: unity near 1 MHz, margin just over 90 degrees
    lassign [loop 1000 {1e3}] freqs gains phases
    set expected [margin 1000 {1e3}]
    near $expected 90.057 0.001
    near [measure::phase_margin $freqs $gains $phases] $expected 0.01
}

test margin_two_poles {
    # second pole at the gain-bandwidth product: 51.8 degrees
    lassign [loop 1000 {1e3 1e6}] freqs gains phases
    set expected [margin 1000 {1e3 1e6}]
    near $expected 51.90 0.01
    near [measure::phase_margin $freqs $gains $phases] $expected 0.05
}

test margin_two_poles_low {
    # second pole at a quarter of it: about 28 degrees
    lassign [loop 1000 {1e3 2.5e5}] freqs gains phases
    set expected [margin 1000 {1e3 2.5e5}]
    near [measure::phase_margin $freqs $gains $phases] $expected 0.05
    if {$expected > 30 || $expected < 25} {
        error "reference margin $expected is off"
    }
}

test margin_wrapped_phase {
    # three poles: the phase passes -180 before unity gain, so a wrapped
    # phase must be unwrapped to give the negative margin
    lassign [loop 1e4 {1e3 1e5 2e5} 1] freqs gains phases
    set expected [margin 1e4 {1e3 1e5 2e5}]
    if {$expected >= 0} {
        error "reference margin $expected should be negative"
    }
    near [measure::phase_margin $freqs $gains $phases] $expected 0.05
}

test margin_phase_offset_by_turns {
    # a phase written 360 degrees up is the same loop
    lassign [loop 1000 {1e3 1e6}] freqs gains phases
    set shifted [lmap phase $phases {expr {$phase + 360}}]
    near [measure::phase_margin $freqs $gains $shifted] [margin 1000 {1e3 1e6}] 0.05
}

test margin_first_crossing {
    # gain falls through 0 dB at 100 Hz and rises again: the first one counts
    set freqs {1 10 100 1000 10000}
    set gains {20 10 0.0 -10 10}
    set phases {0 -45 -90 -120 -170}
    near [measure::phase_margin $freqs $gains $phases] 90 1e-9
    near [measure::phase_margin $freqs {20 10 5 -5 10} $phases] 75 1e-9
}

test margin_never_crosses {
    lassign [loop 1000 {1e3}] freqs gains phases
    set high [lmap gain $gains {expr {$gain + 100}}]
    fails {measure::phase_margin $freqs $high $phases} "*never falls*"
}

test margin_starts_below {
    lassign [loop 1000 {1e3}] freqs gains phases
    set low [lmap gain $gains {expr {$gain - 70}}]
    fails {measure::phase_margin $freqs $low $phases} "*below 0 dB*"
}

test margin_bad_input {
    fails {measure::phase_margin {1 10} {10 -10} {0}} "*differ in length*"
    fails {measure::phase_margin {10 1} {10 -10} {0 -90}} "*rise*"
    fails {measure::phase_margin {0 1} {10 -10} {0 -90}} "*positive*"
    fails {measure::phase_margin {1 10} {10 nan} {0 -90}} "*not a finite*"
    fails {measure::phase_margin {1} {10} {0}} "*at least 2*"
}
