namespace eval wake {}

# The ADC trusts a hold 80 ns after ph2 starts, so READY and the output are
# judged there, against the run's last complete hold.
proc wake::release_times {table vdd {trusted 80e-9} {tolerance 0.001}} {
    set time [measure::column $table time]
    set diff [measure::column $table diff]
    set ready [measure::column $table v(ready)]
    set pd [measure::column $table v(pd)]
    set ph2 [measure::column $table v(xdut.ph2)]
    set half [expr {$vdd / 2.0}]
    set end [lindex $time end]

    set releases [measure::crossings $time $pd $half fall]
    set entries [measure::crossings $time $pd $half rise]
    set holds [measure::crossings $time $ph2 $half rise]
    if {![llength $releases]} { error "wake: PD is never released" }

    set complete {}
    foreach hold $holds {
        if {$hold + 95e-9 <= $end} { lappend complete $hold }
    }
    if {![llength $complete]} { error "wake: no complete hold in the run" }
    set final [measure::interpolate $time $diff [expr {[lindex $complete end] + 95e-9}]]
    set band [expr {$tolerance * abs($final)}]

    set result {}
    foreach release $releases {
        if {[measure::interpolate $time $ready $release] > $half} {
            error "wake: READY is high in power-down at [format %.4g $release] s"
        }
        set limit $end
        foreach entry $entries {
            if {$entry > $release} { set limit $entry; break }
        }
        set wake {}
        foreach hold $holds {
            set moment [expr {$hold + $trusted}]
            if {$hold <= $release || $moment > $limit} continue
            if {[measure::interpolate $time $ready $moment] <= $half} continue
            set value [measure::interpolate $time $diff $moment]
            if {abs($value - $final) > $band} {
                error "wake: READY is high in the hold at [format %.4g $hold] s with the output [format %.3g [expr {($value - $final) * 1e3}]] mV from its final value"
            }
            if {$wake eq {}} { set wake [expr {$moment - $release}] }
        }
        if {$wake eq {}} { error "wake: no hold with READY high after the release at [format %.4g $release] s" }
        lappend result $wake
    }
    return $result
}

# the power-down entered from active, less its first 400 ns
proc wake::power_down_window {table vdd} {
    set time [measure::column $table time]
    set pd [measure::column $table v(pd)]
    set half [expr {$vdd / 2.0}]
    set entries [measure::crossings $time $pd $half rise]
    if {![llength $entries]} { error "wake: power-down is never entered from active" }
    set from [expr {[lindex $entries 0] + 400e-9}]
    set to [lindex $time end]
    foreach release [measure::crossings $time $pd $half fall] {
        if {$release > [lindex $entries 0]} { set to [expr {$release - 5e-9}]; break }
    }
    if {$to - $from < 100e-9} { error "wake: the power-down window is shorter than 100 ns" }
    return [list $from $to]
}

proc wake::largest_between {xs ys from to} {
    set largest [expr {abs([measure::interpolate $xs $ys $from])}]
    set largest [expr {max($largest, abs([measure::interpolate $xs $ys $to]))}]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} { set largest [expr {max($largest, abs($y))}] }
    }
    return $largest
}
