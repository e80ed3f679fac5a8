namespace eval model {}

# the parameter tokens of one instance in one subcircuit, as a dict
proc model::instance_parameters {text subckt instance} {
    set inside 0
    foreach line [dtmos::lines $text] {
        set words [dtmos::tokens $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $subckt]}]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $keyword ne [string tolower $instance]} {
            continue
        }
        set parameters [dict create]
        foreach word $words {
            if {[regexp {^([^=]+)=(.+)$} $word -> name value]} {
                dict set parameters [string tolower $name] $value
            }
        }
        if {[dict size $parameters] == 0} {
            error "instance $instance in $subckt has no parameters"
        }
        return $parameters
    }
    error "no instance $instance in subcircuit $subckt"
}

# On-conductance G(x) = centre + slope x + curve x^2, with x the level less
# the centre level, fitted by least squares over the points within span of
# the centre. A switch's conductance is the sum of its two devices', which
# is far smoother than its resistance near mid-rail. The fit must stay
# positive over the span.
proc model::switch_fit {levels resistances centre span} {
    measure::pair $levels $resistances 3
    if {![measure::finite $span] || $span <= 0} {
        error "span [list $span] must be a positive number"
    }
    if {![measure::finite $centre]} {
        error "centre [list $centre] is not a finite number"
    }
    for {set k 0} {$k <= 4} {incr k} {
        set power($k) 0.0
    }
    for {set k 0} {$k <= 2} {incr k} {
        set moment($k) 0.0
    }
    set count 0
    foreach level $levels ohms $resistances {
        set x [expr {$level - $centre}]
        if {abs($x) > $span * (1 + 1e-9)} {
            continue
        }
        if {$ohms <= 0} {
            error "on-resistance $ohms at [format %.4g $level] V is not positive"
        }
        set g [expr {1.0 / $ohms}]
        for {set k 0} {$k <= 4} {incr k} {
            set power($k) [expr {$power($k) + $x ** $k}]
        }
        for {set k 0} {$k <= 2} {incr k} {
            set moment($k) [expr {$moment($k) + $g * $x ** $k}]
        }
        incr count
    }
    if {$count < 5} {
        error "only $count points lie within $span V of $centre V"
    }

    # normal equations, by Cramer's rule
    set a [list [list $power(0) $power(1) $power(2)] [list $power(1) $power(2) $power(3)] [list $power(2) $power(3) $power(4)]]
    set b [list $moment(0) $moment(1) $moment(2)]
    set determinant [determinant $a]
    if {abs($determinant) < 1e-30} {
        error "the levels do not spread enough for a fit"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $a
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $b $row]
        }
        lappend result [expr {[determinant $replaced] / $determinant}]
    }
    lassign $result g0 g1 g2
    foreach x [list [expr {-$span}] 0.0 $span [expr {-$g1 / (2.0 * $g2 + 1e-300)}]] {
        if {abs($x) <= $span && $g0 + $g1 * $x + $g2 * $x * $x <= 0} {
            error "the fitted conductance falls to zero within the span"
        }
    }
    return $result
}

# The rms noise left when one part of a noise spectrum is taken off: the
# total scaled by the share of power that the part does not carry. The total
# rms comes from ngspice's own integral.
proc model::remaining_noise {frequencies total removed total_rms} {
    if {![measure::finite $total_rms] || $total_rms <= 0} {
        error "total noise [list $total_rms] must be a positive number"
    }
    foreach list [list $total $removed] what {total removed} {
        measure::pair $frequencies $list 2
        foreach density $list {
            if {$density < 0} {
                error "the $what spectrum holds a negative density, $density"
            }
        }
    }
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    set whole [measure::mean_between $frequencies [lmap density $total {expr {$density ** 2}}] $low $high]
    set part [measure::mean_between $frequencies [lmap density $removed {expr {$density ** 2}}] $low $high]
    if {$whole <= 0} {
        error "the total spectrum holds no power"
    }
    if {$part >= $whole} {
        error "the part taken off carries [format %.4g [expr {$part / $whole}]] of the total power"
    }
    return [expr {$total_rms * sqrt(1.0 - $part / $whole)}]
}

proc model::determinant {m} {
    lassign $m first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Transconductance at zero input, and the smaller of the two output currents
# at the ends of the sweep, which sets the slower slew. The ends must carry
# currents of opposite sign, and the curve must pass through zero input.
proc model::transfer {inputs currents {probe 2e-3}} {
    measure::pair $inputs $currents 3
    measure::axis $inputs
    if {[lindex $inputs 0] >= -$probe || [lindex $inputs end] <= $probe} {
        error "the sweep must run from below -$probe V to above $probe V"
    }
    lassign [measure::interpolate $inputs $currents [list -$probe $probe]] low high
    set gm [expr {($high - $low) / (2.0 * $probe)}]
    if {$gm == 0} {
        error "the transconductance is zero"
    }
    set first [lindex $currents 0]
    set last [lindex $currents end]
    if {$first * $last >= 0} {
        error "the output currents at the ends of the sweep, $first and $last A, do not have opposite signs"
    }
    if {($last - $first) * $gm < 0} {
        error "the output current at the ends of the sweep falls against the transconductance's sign"
    }
    return [list [expr {abs($gm)}] [expr {min(abs($first), abs($last))}]]
}

# Largest difference of two lists of held values, which must be equal in
# length.
proc model::largest_difference {first second} {
    measure::pair $first $second 1
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# SNDR of a coherent record of a tone with the given number of cycles: the
# tone is fitted at its own frequency, and everything else but DC is noise
# and distortion.
proc model::sndr {samples cycles} {
    set count [llength $samples]
    measure::numbers $samples "record" 8
    if {![string is integer -strict $cycles] || $cycles <= 0 || 2 * $cycles >= $count} {
        error "the tone must have a whole number of cycles between 0 and [expr {$count / 2}], not [list $cycles]"
    }
    set pi [expr {acos(-1)}]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set cosine 0.0
    set sine 0.0
    set n 0
    foreach value $samples {
        set phase [expr {2.0 * $pi * $cycles * $n / $count}]
        set cosine [expr {$cosine + ($value - $mean) * cos($phase)}]
        set sine [expr {$sine + ($value - $mean) * sin($phase)}]
        incr n
    }
    set cosine [expr {2.0 * $cosine / $count}]
    set sine [expr {2.0 * $sine / $count}]
    set residual 0.0
    set n 0
    foreach value $samples {
        set phase [expr {2.0 * $pi * $cycles * $n / $count}]
        set error [expr {$value - $mean - $cosine * cos($phase) - $sine * sin($phase)}]
        set residual [expr {$residual + $error * $error}]
        incr n
    }
    set signal [expr {($cosine * $cosine + $sine * $sine) / 2.0}]
    set residual [expr {$residual / $count}]
    if {$signal <= 0} {
        error "the record holds no tone at $cycles cycles"
    }
    # below 240 dB the residual is rounding, not noise
    if {$residual <= 1e-24 * $signal} {
        error "the record holds no noise or distortion, so its SNDR is undefined"
    }
    return [expr {10.0 * log10($signal / $residual)}]
}

# One run of the model in Icarus: the stimulus parameters of
# benches/model_bench.sv go to its top, and the rest to the model inside it
# through a module of defparams. Returns the table of held values that the
# bench writes, as a dict of columns. Every read must find READY high.
proc model::icarus {root directory name parameters} {
    set stimulus {VDD PERIOD RELEASE RAMP_START RAMP_END TONE_CYCLES AMPLITUDE FIRST_SAMPLE SAMPLES TONE}
    set binary [file join $directory model_$name.vvp]
    set overrides [file join $directory model_${name}_parameters.sv]
    set command [list iverilog -g2012 -s model_bench -s model_parameters -o $binary]
    set lines {}
    foreach {key value} $parameters {
        if {![measure::finite $value]} {
            error "parameter $key is [list $value], not a number"
        }
        if {$key in $stimulus} {
            lappend command -Pmodel_bench.$key=$value
        } else {
            lappend lines "    defparam model_bench.dut.$key = $value;"
        }
    }
    spill $overrides "module model_parameters;\n[join $lines \n]\nendmodule\n"
    foreach source {model/sampler.sv benches/model_bench.sv rtl/sequencer.sv rtl/sg13g2_lgcp_1.sv} {
        lappend command [file join $root $source]
    }
    lappend command $overrides
    set log [file join $directory model_$name.log]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "iverilog failed ($message), see $log"
    }
    set out [file join $directory model_$name.dat]
    file delete $out
    if {[catch {exec vvp -n $binary +out=$out >> $log 2>@1} message]} {
        error "vvp failed ($message), see $log"
    }
    set table [measure::read_table $out]
    foreach ready [measure::column $table ready] {
        if {$ready != 1} {
            error "READY is low at a read of the model's $name run"
        }
    }
    return $table
}
