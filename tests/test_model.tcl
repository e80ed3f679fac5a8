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
    lassign [model::switch_fit $levels $ohms 0.6 0.25] centre slope curve cubic quartic
    near $centre 10e-3 1e-12
    near $slope 4e-3 1e-12
    near $curve 80e-3 1e-11
    near $cubic 0 1e-10
    near $quartic 0 1e-9

    # the slope's sign follows the side of the lower resistance
    set mirrored [lreverse $ohms]
    lassign [model::switch_fit $levels $mirrored 0.6 0.25] centre slope curve
    near $slope -4e-3 1e-12
}

test switch_fit_quartic {
    # a V-shaped conductance about 0.57 V, G = 5 mS + 0.3 S/V x^2 + 30 S/V4 x^4 - 0.1 S/V3 x^3
    set levels {}
    set ohms {}
    for {set i 0} {$i <= 50} {incr i} {
        set x [expr {-0.25 + 0.01 * $i}]
        lappend levels [expr {0.57 + $x}]
        lappend ohms [expr {1.0 / (5e-3 + 0.3 * $x ** 2 - 0.1 * $x ** 3 + 30 * $x ** 4)}]
    }
    lassign [model::switch_fit $levels $ohms 0.57 0.25] centre slope curve cubic quartic
    near $centre 5e-3 1e-12
    near $slope 0 1e-10
    near $curve 0.3 1e-9
    near $cubic -0.1 1e-8
    near $quartic 30 1e-7
}

test switch_fit_relative {
    # Points off a parabola by the same 10 % of their resistance: the fit
    # follows the high resistance at the dip, where an unweighted one would not.
    set levels {}
    set ohms {}
    set index 0
    for {set i 0} {$i <= 50} {incr i} {
        set x [expr {-0.25 + 0.01 * $i}]
        set g [expr {5e-3 + 1.5 * $x ** 2}]
        lappend levels [expr {0.57 + $x}]
        lappend ohms [expr {(1.0 + ($i % 2 ? 0.1 : -0.1)) / $g}]
    }
    set fit [model::switch_fit $levels $ohms 0.57 0.25]
    set dip [expr {1.0 / [model::polynomial $fit 0.0]}]
    near $dip 200.0 4.0
}

test polynomial_fit_known {
    # y = 2 - 3 x + 0.5 x^3 over x from -2 to 3
    set xs {}
    set ys {}
    for {set i 0} {$i <= 25} {incr i} {
        set x [expr {-2 + 0.2 * $i}]
        lappend xs $x
        lappend ys [expr {2 - 3 * $x + 0.5 * $x ** 3}]
    }
    set fit [model::polynomial_fit $xs $ys 3]
    near [lindex $fit 0] 2 1e-10
    near [lindex $fit 1] -3 1e-10
    near [lindex $fit 2] 0 1e-10
    near [lindex $fit 3] 0.5 1e-10
    near [model::polynomial $fit 2.0] 0 1e-10
    near [model::polynomial $fit -1.0] 4.5 1e-10

    # a line through points that scatter about it, in either order
    lassign [model::polynomial_fit {0 1 2 3} {1 2.5 5 6.5} 1] intercept slope
    near $slope 1.9 1e-12
    near $intercept 0.9 1e-12
    lassign [model::polynomial_fit {3 2 1 0} {6.5 5 2.5 1} 1] intercept slope
    near $slope 1.9 1e-12

    # a weight of zero leaves its point out
    lassign [model::polynomial_fit {0 1 2 3} {1 2 3 40} 1 {1 1 1 0}] intercept slope
    near $slope 1 1e-12
    near $intercept 1 1e-12
}

test polynomial_fit_bad {
    fails {model::polynomial_fit {0 1 2} {0 1 4} 2} "*at least 4*"
    fails {model::polynomial_fit {0 1 2 3} {0 1 4} 1} "*differ in length*"
    fails {model::polynomial_fit {0 1 2 3} {0 1 x 9} 1} "*"
    fails {model::polynomial_fit {0 1 2 3} {0 1 4 9} 1.5} "*whole number*"
    fails {model::polynomial_fit {0 1 2 3} {0 1 4 9} 1 {1 1 1}} "*differ in length*"
    fails {model::polynomial_fit {0 0 0 0} {0 1 4 9} 1} "*every x is zero*"
    fails {model::polynomial_fit {1 1 1 1} {0 1 4 9} 1} "*do not spread*"
}

test echoed_rows {
    set log "Doing analysis\ndelay_rows 0.35 1.2e-09 1.75e-12 0.6 1.25e-09 1.89e-12\nother 1 2\n"
    set rows [model::echoed_rows $log delay_rows 3]
    same [llength $rows] 2
    near [lindex $rows 0 2] 1.75e-12 1e-24
    near [lindex $rows 1 0] 0.6 1e-12
    near [lindex $rows 1 1] 1.25e-09 1e-21
    same [llength [model::echoed_rows $log delay_rows 2]] 3
    fails {model::echoed_rows $log delay_rows 4} "*not rows of 4*"
    fails {model::echoed_rows $log missing_rows 3} "*0 missing_rows lines*"
    fails {model::echoed_rows "$log$log" delay_rows 3} "*2 delay_rows lines*"
    fails {model::echoed_rows "delay_rows\n" delay_rows 3} "*holds 0 values*"
    fails {model::echoed_rows "delay_rows 0.35 nan 1e-12\n" delay_rows 3} "*not a finite number*"
    fails {model::echoed_rows "delay_rows 0.35 1.2e-09x 1e-12\n" delay_rows 3} "*not a finite number*"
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

# a tone near Nyquist read at 5 MHz, off any coherent bin
proc reads {count frequency offset cosine sine {harmonic 0}} {
    global pi
    set times {}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {1.995e-6 + $n * 200e-9}]
        set phase [expr {2 * $pi * $frequency * $time}]
        lappend times $time
        lappend values [expr {$offset + $cosine * cos($phase) + $sine * sin($phase) + $harmonic * cos(3 * $phase)}]
    }
    return [list $times $values]
}

test sine_fit_known {
    set frequency [expr {1993 / (4096 * 200e-9)}]
    lassign [reads 32 $frequency 0.002 0.3 -0.4] times values
    lassign [model::sine_fit $times $values $frequency] offset cosine sine
    near $offset 0.002 1e-12
    near $cosine 0.3 1e-12
    near $sine -0.4 1e-12

    # the sine's sign and the cosine's are kept apart
    lassign [reads 32 $frequency 0 0 0.5] times values
    lassign [model::sine_fit $times $values $frequency] offset cosine sine
    near $cosine 0 1e-12
    near $sine 0.5 1e-12

    # samples in any order give the same fit
    lassign [model::sine_fit [lreverse $times] [lreverse $values] $frequency] offset cosine sine
    near $sine 0.5 1e-12
}

test fit_sndr_known {
    # coherent: 5 cycles in 64 samples, a third harmonic 60 dB and 40 dB down
    set frequency [expr {5 / (64 * 200e-9)}]
    lassign [reads 64 $frequency 0.1 0.3 0.4 5e-4] times values
    near [model::fit_sndr $times $values $frequency] 60.0 1e-6
    lassign [reads 64 $frequency 0.1 0.3 0.4 5e-3] times values
    near [model::fit_sndr $times $values $frequency] 40.0 1e-6

    # a fit at the wrong frequency leaves most of the tone
    if {[model::fit_sndr $times $values [expr {$frequency * 1.5}]] > 3} {
        error "a fit at the wrong frequency gave a high SNDR"
    }
}

test fit_sndr_bad {
    set frequency [expr {1993 / (4096 * 200e-9)}]
    lassign [reads 32 $frequency 0 0.3 0.4 1e-3] times values
    fails {model::fit_sndr $times [lreplace $values 0 0 nan] $frequency} "*"
    fails {model::fit_sndr $times [lreplace $values 0 0 0.1x] $frequency} "*"
    fails {model::fit_sndr [lrange $times 1 end] $values $frequency} "*differ in length*"
    fails {model::fit_sndr {0 1 2} {0 1 0} $frequency} "*at least 4*"
    fails {model::fit_sndr $times $values 0} "*positive*"
    fails {model::fit_sndr $times $values -1e6} "*positive*"

    # sampled at the tone's own frequency every sample has one phase
    fails {model::fit_sndr $times $values 5e6} "*do not resolve*"

    lassign [reads 32 $frequency 0 0.3 0.4] times values
    fails {model::fit_sndr $times $values $frequency} "*no distortion*"
    fails {model::fit_sndr $times [lrepeat 32 0.2] $frequency} "*no sine*"
}

# CLK falls at 100 ns and every 200 ns; ph1e falls 0.6 ns and ph2 rises
# 2.3 ns after each fall, all with 100 ps edges between 0 and 1.2 V
proc phases {} {
    set times {}
    set clock {}
    set early {}
    set hold {}
    for {set k 0} {$k < 6} {incr k} {
        set fall [expr {100e-9 + $k * 200e-9}]
        foreach offset {-2e-9 0 0.1e-9 0.6e-9 0.7e-9 2.3e-9 2.4e-9 99.4e-9 99.5e-9 100e-9 100.1e-9} {
            set time [expr {$fall + $offset}]
            lappend times $time
            lappend clock [expr {$offset <= 0 || $offset >= 100.1e-9 ? 1.2 : ($offset >= 0.1e-9 && $offset <= 100e-9 ? 0.0 : 1.2)}]
            lappend early [expr {$offset <= 0.6e-9 || $offset >= 99.5e-9 ? 1.2 : 0.0}]
            lappend hold [expr {$offset >= 2.4e-9 && $offset <= 99.4e-9 ? 1.2 : 0.0}]
        }
    }
    return [list $times $clock $early $hold]
}

test edge_delay_known {
    lassign [phases] times clock early hold
    set falls [measure::crossings $times $clock 0.6 fall]
    same [llength $falls] 6
    near [lindex $falls 0] 100.05e-9 1e-15
    near [model::edge_delay $times $early 0.6 fall $falls 50e-9] 0.6e-9 1e-15
    near [model::edge_delay $times $hold 0.6 rise $falls 50e-9] 2.3e-9 1e-15

    # from nominal edges, the clock's own lag
    set nominal {100e-9 300e-9 500e-9}
    near [model::edge_delay $times $clock 0.6 fall $nominal 1e-9] 0.05e-9 1e-15
}

test edge_delay_wrong_edge {
    lassign [phases] times clock early hold
    set falls [measure::crossings $times $clock 0.6 fall]

    # the other sense of either phase lies a half period away
    fails {model::edge_delay $times $early 0.6 rise $falls 50e-9} "*no rise edge*"
    fails {model::edge_delay $times $hold 0.6 fall $falls 50e-9} "*no fall edge*"

    # the phases swapped give other delays, and ph1e's rise is no hold edge
    near [model::edge_delay $times $hold 0.6 rise $falls 50e-9] 2.3e-9 1e-15
    fails {model::edge_delay $times $early 0.6 rise [lrange $falls 0 0] 10e-9} "*no rise edge*"
}

test edge_delay_bad {
    lassign [phases] times clock early hold
    set falls [measure::crossings $times $clock 0.6 fall]
    fails {model::edge_delay $times $early 0.6 fall {} 50e-9} "*at least 1*"
    fails {model::edge_delay $times $early 0.6 either $falls 50e-9} "*rise or fall*"
    fails {model::edge_delay $times $early 0.6 fall $falls 0} "*positive*"
    fails {model::edge_delay $times $early 0.6 fall {2e-6} 50e-9} "*outside*"
    fails {model::edge_delay $times [lrange $early 1 end] 0.6 fall $falls 50e-9} "*differ in length*"
    fails {model::edge_delay $times [lreplace $early 3 3 x] 0.6 fall $falls 50e-9} "*"

    # no edge after the last clock fall before the data ends
    fails {model::edge_delay [lrange $times 0 end-8] [lrange $early 0 end-8] 0.6 fall [lrange $falls end end] 50e-9} "*"
}

test net_loads {
    set text ".subckt sampler VDD VSS SUMP SUMN\nxwell_sump SUMP VSS cparasitic c=118f\nxwire_sumn VSS SUMN cparasitic\n+ c=10f\nxwire_outp OUTP VSS cparasitic c=40f\nxcap SUMP VSS cap_cmim w=1u l=1u\n.ends\n.subckt other SUMP VSS\nxwell SUMP VSS cparasitic c=5f\n.ends\n"
    set loads [model::net_loads $text sampler {SUMP SUMN} VSS]
    same $loads {{xwell_sump sump 118f} {xwire_sumn sumn 10f}}
    same [model::net_loads $text sampler OUTP VSS] {{xwire_outp outp 40f}}
    same [model::net_loads $text sampler VBP VSS] {}
    same [model::net_loads $text other SUMP VSS] {{xwell sump 5f}}
    fails {model::net_loads $text nothing SUMP VSS} "*no subcircuit nothing*"
    fails {model::net_loads ".subckt s A VSS\nxc A VSS cparasitic\n.ends\n" s A VSS} "*no capacitance*"
    fails {model::net_loads ".subckt s A VSS\nxc A VSS B cparasitic c=1f\n.ends\n" s A VSS} "*has 3 nodes*"
}

test unit_instances {
    # units out of order and split over continuation lines, beside other instances
    set text ".subckt sampling INP BOTP0 BOTP1 BOTP2 VDD VSS\nXS2P2 INP BOTP2 S SB VDD VSS tgate wn=40u\n+ wp=80u l=0.13u\nxs2p0 INP BOTP0 S SB VDD VSS tgate wn=10u wp=20u l=0.13u\nxs2p1 INP BOTP1 S SB VDD VSS tgate wn=20u wp=40u l=0.13u\nxs2p INP X S SB VDD VSS tgate wn=1u\nxs2pa3 INP X S SB VDD VSS tgate wn=2u\nxs2n0 INN BOTN0 S SB VDD VSS tgate wn=3u\n.ends\n.subckt other A\nxs2p0 A B tgate wn=1u\n.ends\n"
    set units [model::unit_instances $text sampling xs2p]
    same [llength $units] 3
    same [dict get [lindex $units 0] wn] 10u
    same [dict get [lindex $units 1] wp] 40u
    same [dict get [lindex $units 2] wn] 40u
    same [dict get [lindex $units 2] wp] 80u
    same [llength [model::unit_instances $text sampling xs2n]] 1
    same [llength [model::unit_instances $text other xs2p]] 1
}

test unit_instances_bad {
    set text ".subckt sampling A B\nxcsp0 A B cap_cmim w=12.86u l=12.86u\nxcsp2 A B cap_cmim w=12.86u l=12.86u\nxs1p A B tgate wn=20u\n.ends\n"
    fails {model::unit_instances $text sampling xcsp} "*skip unit 1*"
    fails {model::unit_instances $text sampling xs2p} "*no unit of xs2p*"
    fails {model::unit_instances $text nothing xcsp} "*no subcircuit nothing*"
    set twice ".subckt sampling A B\nxcsp0 A B cap_cmim w=1u\nxcsp00 A B cap_cmim w=2u\n.ends\n"
    fails {model::unit_instances $twice sampling xcsp} "*unit 0 of xcsp appears twice*"
    set bare ".subckt sampling A B\nxcsp0 A B cap_cmim\n.ends\n"
    fails {model::unit_instances $bare sampling xcsp} "*has no parameters*"
}

test gain_figures {
    set log "stability: gain 1\ndm_loop_db_g1 = 49.5\npm_deg_g1 = 80\ndm_loop_db_g2 = 43.2\ndm_ugf_hz_g1 = 5.2e7\ndm_ugf_hz_g2 = 2.9e+07\npm_deg = 80\n"
    set figures [model::gain_figures $log {dm_loop_db dm_ugf_hz} {1 2}]
    near [dict get $figures 1 dm_loop_db] 49.5 1e-12
    near [dict get $figures 2 dm_loop_db] 43.2 1e-12
    near [dict get $figures 1 dm_ugf_hz] 5.2e7 1e-3
    near [dict get $figures 2 dm_ugf_hz] 2.9e7 1e-3

    # the same figures in the other order of gains
    set swapped [model::gain_figures $log {dm_ugf_hz dm_loop_db} {2 1}]
    near [dict get $swapped 2 dm_loop_db] 43.2 1e-12
    near [dict get $swapped 1 dm_ugf_hz] 5.2e7 1e-3
}

test gain_figures_bad {
    set log "dm_loop_db_g1 = 49.5\ndm_loop_db_g2 = 43.2\n"
    fails {model::gain_figures $log dm_loop_db {1 2 4}} "*no dm_loop_db_g4*"
    fails {model::gain_figures "$log\ndm_loop_db_g2 = 43\n" dm_loop_db {1 2}} "*twice*"
    fails {model::gain_figures "dm_loop_db_g1 = nan\n" dm_loop_db 1} "*not a finite number*"
    fails {model::gain_figures "dm_loop_db = 49.5\n" dm_loop_db 1} "*no dm_loop_db_g1*"
    fails {model::gain_figures $log dm_loop_db {}} "*no gains*"
}

test gain_error_known {
    # held 3.9 times the input at gain 4 is -2.5 %, with an offset
    set levels {-0.125 -0.0625 0 0.0625 0.125}
    near [model::gain_error $levels [lmap x $levels {expr {3.9 * $x + 0.001}}] 4] -2.5 1e-9
    near [model::gain_error $levels [lmap x $levels {expr {1.99 * $x}}] 2] -0.5 1e-9
    near [model::gain_error $levels [lmap x $levels {expr {1.01 * $x}}] 1] 1.0 1e-9

    # in either order of the points, and with the sign of the error kept
    near [model::gain_error [lreverse $levels] [lmap x [lreverse $levels] {expr {4.1 * $x}}] 4] 2.5 1e-9
}

test gain_error_bad {
    fails {model::gain_error {0 0.1} {0 0.2} 2} "*at least 3*"
    fails {model::gain_error {0 0.1 0.2} {0 0.2} 2} "*differ in length*"
    fails {model::gain_error {0 0.1 0.2} {0 0.2 x} 2} "*"
    fails {model::gain_error {0.1 0.1 0.1} {0.2 0.2 0.2} 2} "*do not spread*"
    fails {model::gain_error {0 0 0} {0.2 0.2 0.2} 2} "*"
    fails {model::gain_error {0 0.1 0.2} {0 0.2 0.4} 0} "*positive*"
    fails {model::gain_error {0 0.1 0.2} {0 0.2 0.4} -2} "*positive*"
}

test offset_loop_known {
    set text "vinjectp otainpdm sumpdm dc 0 ac 0\nvinjectn otainndm sumndm dc 0 ac 0\nvinjectcm vcmfbota vcmfbcmfb dc 0 ac 0\n"
    set lines [split [model::offset_loop $text] \n]
    same [lindex $lines 0] "vinjectp otainpdm offsetp dc 0 ac 0"
    same [lindex $lines 1] "eoffsetp offsetp sumpdm offset 0 -0.5"
    same [lindex $lines 2] "vinjectn otainndm offsetn dc 0 ac 0"
    same [lindex $lines 3] "eoffsetn offsetn sumndm offset 0 0.5"
    same [lindex $lines 4] "vinjectcm vcmfbota vcmfbcmfb dc 0 ac 0"

    # the bench's own hold loop
    set channel [open [file join $root benches hold_loop.spice] r]
    set real [model::offset_loop [read $channel]]
    close $channel
    same [regexp -all -line {^eoffset[pn] } $real] 2
}

test offset_loop_bad {
    fails {model::offset_loop "vinjectp otainpdm sumpdm dc 0 ac 0\n"} "*0 lines of vinjectn*"
    fails {model::offset_loop "vinjectp a sumpdm dc 0\nvinjectp b sumpdm dc 0\nvinjectn c sumndm dc 0\n"} \
        "*2 lines of vinjectp*"
    fails {model::offset_loop ""} "*vinject*"
}

# A loop of static gain 150 with a leak that lowers it below 3 kHz and a
# pole at 200 kHz: 1/T = (1 + j f/200k - j 3k/f) / 150.
proc leaky_loop {centre} {
    set frequencies {}
    set decibels {}
    set degrees {}
    foreach exponent {3.0 3.5 4.0 4.5 5.0 5.5 6.0} {
        set frequency [expr {10.0 ** $exponent}]
        set imaginary [expr {$frequency / 200e3 - 3e3 / $frequency}]
        lappend frequencies $frequency
        lappend decibels [expr {20.0 * log10($centre / hypot(1.0, $imaginary))}]
        lappend degrees [expr {-atan($imaginary) * 180.0 / acos(-1)}]
    }
    return [list $frequencies $decibels $degrees]
}

test static_loop_known {
    lassign [leaky_loop 150.0] frequencies decibels degrees
    near [model::static_loop $frequencies $decibels $degrees 1e4] 150.0 1e-9
    near [model::static_loop $frequencies $decibels $degrees 1e5] 150.0 1e-9
    lassign [leaky_loop 75.0] frequencies decibels degrees
    near [model::static_loop $frequencies $decibels $degrees 1e4] 75.0 1e-9

    # the magnitude alone is 3 % low at 10 kHz; the phase's sign does not matter
    near [model::static_loop $frequencies $decibels [lmap degree $degrees {expr {-$degree}}] 1e4] 75.0 1e-9
    near [model::static_loop $frequencies $decibels [lmap degree $degrees {expr {$degree - 360}}] 1e4] 75.0 1e-9
}

test static_loop_bad {
    lassign [leaky_loop 150.0] frequencies decibels degrees
    fails {model::static_loop $frequencies $decibels $degrees 1e7} "*"
    fails {model::static_loop $frequencies $decibels $degrees 0} "*positive*"
    fails {model::static_loop $frequencies $decibels $degrees 1e3x} "*positive*"
    fails {model::static_loop $frequencies [lreplace $decibels 2 2 x] $degrees 1e4} "*"
    fails {model::static_loop $frequencies [lrange $decibels 1 end] $degrees 1e4} "*differ in length*"
    fails {model::static_loop $frequencies $decibels [lmap degree $degrees {expr {$degree + 70}}] 1e4} "*beyond 60*"
    fails {model::static_loop $frequencies $decibels [lmap degree $degrees {expr {$degree + 180}}] 1e4} "*beyond 60*"
}

test loop_shape_known {
    set levels {0 0.25 0.375 0.4375 0.5}
    set loops [lmap v $levels {expr {150.0 * (1.0 - 0.3 * $v ** 2 - 2.0 * $v ** 4)}}]
    lassign [model::loop_shape $levels $loops] curve quartic
    near $curve -0.3 1e-9
    near $quartic -2.0 1e-9

    # relative to the centre, in either order of the levels, at either sign
    lassign [model::loop_shape [lreverse [lmap v $levels {expr {-$v}}]] [lreverse [lmap t $loops {expr {2 * $t}}]]] curve quartic
    near $curve -0.3 1e-9
    near $quartic -2.0 1e-9
}

test loop_shape_bad {
    fails {model::loop_shape {0 0.25 0.5} {150 140 120}} "*at least 4*"
    fails {model::loop_shape {0 0.25 0.375 0.5} {150 140 -130 120}} "*not positive*"
    fails {model::loop_shape {0 0.25 0.375 0.5} {150 140 x 120}} "*"
    fails {model::loop_shape {0 0.25 0.375} {150 140 130 120}} "*differ in length*"
}
