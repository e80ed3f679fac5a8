source [file join $root scripts measure.tcl]
source [file join $root scripts dtmos.tcl]
source [file join $root scripts model.tcl]

set pi [expr {acos(-1)}]

# a tone of amplitude 0.5 with a harmonic 60 dB below it, in 64 samples
proc tone {cycles harmonic {count 64}} {
    global pi
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2 * $pi * $cycles * $n / $count}]
        lappend result [expr {0.1 + 0.5 * sin($phase + 0.3) + $harmonic * cos(3 * $phase)}]
    }
    return $result
}

test sndr_harmonic {
    near [model::sndr [tone 5 5e-4] 5] 60.0 1e-6
    near [model::sndr [tone 5 5e-3] 5] 40.0 1e-6
}

test sndr_wrong_bin {
    # the tone fitted at another bin leaves nearly all of its power
    if {[model::sndr [tone 5 5e-4] 7] > -30} {
        error "a fit at the wrong bin gave a high SNDR"
    }
}

test sndr_bad_records {
    fails {model::sndr [tone 5 0] 5} "*no noise or distortion*"
    fails {model::sndr [tone 5 5e-4] 32} "*whole number of cycles*"
    fails {model::sndr [tone 5 5e-4] 2.5} "*whole number of cycles*"
    fails {model::sndr {1 2 3} 1} "*at least 8*"
    fails {model::sndr [lreplace [tone 5 5e-4] 3 3 nan] 5} "*"
    fails {model::sndr [lreplace [tone 5 5e-4] 3 3 0.1x] 5} "*"
}

test switch_fit_parabola {
    # G = 10 mS + 4 mS/V x + 80 mS/V2 x^2 about 0.6 V, and points beyond the span
    set levels {}
    set ohms {}
    for {set i 0} {$i <= 80} {incr i} {
        set level [expr {0.2 + 0.01 * $i}]
        set x [expr {$level - 0.6}]
        lappend levels $level
        if {abs($x) <= 0.25 + 1e-9} {
            lappend ohms [expr {1.0 / (10e-3 + 4e-3 * $x + 80e-3 * $x * $x)}]
        } else {
            lappend ohms 1e6
        }
    }
    lassign [model::switch_fit $levels $ohms 0.6 0.25] centre slope curve
    near $centre 10e-3 1e-12
    near $slope 4e-3 1e-12
    near $curve 80e-3 1e-11

    # the slope's sign follows the side of the lower resistance
    set mirrored [lreverse $ohms]
    lassign [model::switch_fit $levels $mirrored 0.6 0.25] centre slope curve
    near $slope -4e-3 1e-12
}

test switch_fit_bad {
    set levels {0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8}
    set ohms {100 120 140 160 180 160 140 120 100}
    fails {model::switch_fit $levels $ohms 0.6 0} "*positive*"
    fails {model::switch_fit $levels $ohms 0.6 0.02} "*only 1 points*"
    fails {model::switch_fit $levels [lreplace $ohms 4 4 -5] 0.6 0.25} "*not positive*"
    fails {model::switch_fit $levels [lreplace $ohms 4 4 x] 0.6 0.25} "*"
    fails {model::switch_fit [lrange $levels 1 end] $ohms 0.6 0.25} "*differ in length*"
}

# i = 1 mA tanh(v / 0.1 V): gm 10 mS at zero, ends at 1 mA tanh(3)
proc curve {scale} {
    set inputs {}
    set currents {}
    for {set i -150} {$i <= 150} {incr i} {
        set v [expr {$i * 0.002}]
        lappend inputs $v
        lappend currents [expr {$scale * 1e-3 * tanh($v / 0.1)}]
    }
    return [list $inputs $currents]
}

test transfer_known {
    lassign [curve 1] inputs currents
    lassign [model::transfer $inputs $currents] gm current
    near $gm 10e-3 2e-6
    near $current [expr {1e-3 * tanh(3)}] 1e-12

    # an inverted sign gives the same magnitudes
    lassign [curve -1] inputs currents
    lassign [model::transfer $inputs $currents] gm current
    near $gm 10e-3 2e-6
}

test transfer_smaller_end {
    # the smaller end current sets the slew, whichever end it is at
    lassign [curve 1] inputs currents
    set low [lreplace $currents 0 0 -0.4e-3]
    lassign [model::transfer $inputs $low] gm current
    near $current 0.4e-3 1e-12
    set high [lreplace $currents end end 0.3e-3]
    lassign [model::transfer $inputs $high] gm current
    near $current 0.3e-3 1e-12
}

test transfer_bad {
    lassign [curve 1] inputs currents
    fails {model::transfer [lrange $inputs 150 end] [lrange $currents 150 end]} "*must run from below*"
    fails {model::transfer $inputs [lmap value $currents {expr {$value + 2e-3}}]} "*opposite signs*"
    fails {model::transfer $inputs [lmap value $currents {expr {0.0}}]} "*zero*"
    fails {model::transfer $inputs [lrange $currents 1 end]} "*differ in length*"

    # a slope at zero against the trend of the ends
    set folded [lmap v $inputs {expr {-1e-3 * tanh($v / 0.1) + 0.5e-3 * tanh($v / 0.001)}}]
    fails {model::transfer $inputs $folded} "*against the transconductance*"
}

test printed_values {
    set log "Doing analysis\nhold_noise_v = 1.778354e-04\nother = 2\n  track_noise_v = 9.5e-05  \n"
    set values [measure::printed $log {hold_noise_v track_noise_v}]
    near [dict get $values hold_noise_v] 1.778354e-04 1e-12
    near [dict get $values track_noise_v] 9.5e-05 1e-12
    fails {measure::printed $log {hold_noise_v missing_v}} "*no missing_v*"
    fails {measure::printed "$log\nhold_noise_v = 3\n" hold_noise_v} "*twice*"
    fails {measure::printed "hold_noise_v = nan\n" hold_noise_v} "*not a finite number*"
    fails {measure::printed "hold_noise_v = 1.2e-04x\n" hold_noise_v} "*not a finite number*"
}

test largest_difference {
    near [model::largest_difference {0.1 0.2 0.3} {0.1 0.2004 0.2999}] 4e-4 1e-12
    near [model::largest_difference {0.1 0.2004 0.2999} {0.1 0.2 0.3}] 4e-4 1e-12
    near [model::largest_difference {-0.5 0.5} {-0.4993 0.4995}] 7e-4 1e-12
    fails {model::largest_difference {0.1 0.2} {0.1}} "*differ in length*"
    fails {model::largest_difference {} {}} "*"
}

test instance_parameters {
    set text ".subckt sampling INP BOTP VDD VSS\nxs2p INP BOTP SAMPLE SAMPLEB VDD VSS tgate wn=40u\n+ wp=80u l=0.13u\nxs1p A B C D VDD VSS tgate wn=20u wp=40u l=0.13u\n.ends\n.subckt other A\nxs2p A B tgate wn=1u\n.ends\n"
    set parameters [model::instance_parameters $text sampling xs2p]
    same [dict get $parameters wn] 40u
    same [dict get $parameters wp] 80u
    same [dict get $parameters l] 0.13u
    same [dict get [model::instance_parameters $text other xs2p] wn] 1u
    fails {model::instance_parameters $text sampling xs9p} "*no instance xs9p*"
    fails {model::instance_parameters $text nokit xs2p} "*no instance*"
}

test remaining_noise_known {
    # a flat total of 2 units with a removed part of 1 unit leaves 3/4 of the power
    set frequencies {0 1e6 2e6 3e6}
    near [model::remaining_noise $frequencies {2 2 2 2} {1 1 1 1} 1e-4] [expr {1e-4 * sqrt(0.75)}] 1e-12

    # a removed part above 1 MHz only, in a total that falls there by half
    set part [model::remaining_noise $frequencies {2 2 1 1} {0 0 1 1} 1e-4]
    near $part [expr {1e-4 * sqrt(1.0 - 1.5 / 7.5)}] 1e-12

    # mirrored in frequency, the shares stay the same
    set other [model::remaining_noise $frequencies {1 1 2 2} {1 1 0 0} 1e-4]
    near $other [expr {1e-4 * sqrt(1.0 - 1.5 / 7.5)}] 1e-12
    near [model::remaining_noise $frequencies {2 2 2 2} {0 0 0 0} 3e-5] 3e-5 1e-15
}

test remaining_noise_bad {
    set frequencies {0 1e6 2e6}
    fails {model::remaining_noise $frequencies {1 1 1} {1 1 1} 1e-4} "*carries 1 of the total*"
    fails {model::remaining_noise $frequencies {1 1 1} {1 2 1} 1e-4} "*carries*"
    fails {model::remaining_noise $frequencies {0 0 0} {0 0 0} 1e-4} "*no power*"
    fails {model::remaining_noise $frequencies {1 1 1} {0 0} 1e-4} "*differ in length*"
    fails {model::remaining_noise {0 2e6 1e6} {1 1 1} {0 0 0} 1e-4} "*falls*"
    fails {model::remaining_noise $frequencies {1 -1 1} {0 0 0} 1e-4} "*negative density*"
    fails {model::remaining_noise $frequencies {1 nan 1} {0 0 0} 1e-4} "*"
    fails {model::remaining_noise $frequencies {1 1 1} {0 0 0} 0} "*positive*"
    fails {model::remaining_noise $frequencies {1 1 1} {0 0 0} nan} "*positive*"
}
