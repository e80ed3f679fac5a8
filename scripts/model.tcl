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

# The unit instances of one subcircuit, named the prefix and a unit number
# from 0 up, as a list of parameter dicts in unit order. The numbers must run
# from 0 without a gap.
proc model::unit_instances {text subckt prefix} {
    set prefix [string tolower $prefix]
    set inside 0
    set found 0
    set units [dict create]
    foreach line [dtmos::lines $text] {
        set words [dtmos::tokens $line]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            incr found $inside
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp "^[regsub -all {\W} $prefix {\\&}](\[0-9\]+)\$" $keyword -> number]} {
            continue
        }
        set number [scan $number %d]
        if {[dict exists $units $number]} {
            error "unit $number of $prefix appears twice in $subckt"
        }
        dict set units $number [model::instance_parameters $text $subckt $keyword]
    }
    if {!$found} {
        error "no subcircuit $subckt"
    }
    if {[dict size $units] == 0} {
        error "no unit of $prefix in $subckt"
    }
    set result {}
    for {set number 0} {$number < [dict size $units]} {incr number} {
        if {![dict exists $units $number]} {
            error "the units of $prefix in $subckt skip unit $number"
        }
        lappend result [dict get $units $number]
    }
    return $result
}

# The estimated loads (cparasitic) from the given nets to the other given net
# inside one subcircuit, as a list of {instance net capacitance}. Names come
# back in lower case.
proc model::net_loads {text subckt nets ground} {
    set nets [string tolower $nets]
    set ground [string tolower $ground]
    set inside 0
    set found 0
    set loads {}
    foreach line [dtmos::lines $text] {
        set words [dtmos::tokens $line]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            incr found $inside
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        set nodes [dtmos::nodes $words]
        if {!$inside || [lindex $nodes end] ne "cparasitic"} {
            continue
        }
        if {[llength $nodes] != 4} {
            error "$keyword has [expr {[llength $nodes] - 2}] nodes, a cparasitic has 2"
        }
        lassign $nodes name first second
        foreach {net other} [list $first $second $second $first] {
            if {$net in $nets && $other eq $ground} {
                set value ""
                foreach word $words {
                    regexp {^c=(.+)$} $word -> value
                }
                if {$value eq ""} {
                    error "$name has no capacitance c="
                }
                lappend loads [list $name $net $value]
            }
        }
    }
    if {!$found} {
        error "no subcircuit $subckt"
    }
    return $loads
}

# Coefficients, lowest power first, of the polynomial of the given degree in
# x that fits y by least squares, each point weighted by its weight squared.
# The powers are taken of x over its largest magnitude, so that the normal
# equations stay well conditioned, and scaled back.
proc model::polynomial_fit {xs ys degree {weights {}}} {
    if {![string is integer -strict $degree] || $degree < 0} {
        error "degree [list $degree] must be a whole number"
    }
    measure::pair $xs $ys [expr {$degree + 2}]
    if {$weights eq ""} {
        set weights [lrepeat [llength $xs] 1.0]
    }
    measure::pair $xs $weights [expr {$degree + 2}]
    set scale [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
    if {$scale == 0} {
        error "every x is zero, so no polynomial fits"
    }
    set size [expr {$degree + 1}]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach x $xs y $ys weight $weights {
        set u [expr {double($x) / $scale}]
        set powers {}
        for {set k 0} {$k < $size} {incr k} {
            lappend powers [expr {$u ** $k}]
        }
        set w2 [expr {double($weight) * $weight}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $w2 * [lindex $powers $row] * [lindex $powers $column]}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $w2 * [lindex $powers $row] * $y}]
        }
    }

    # Gaussian elimination with partial pivoting
    set largest 0.0
    foreach row $matrix {
        foreach value [lrange $row 0 end-1] {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $largest} {
            error "the points do not spread enough for a polynomial of degree $degree"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    set k 0
    return [lmap coefficient $result {
        set value [expr {$coefficient / $scale ** $k}]
        incr k
        set value
    }]
}

proc model::polynomial {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# On-conductance G(x) of the input switch as a quartic in x, the level less
# the centre level, fitted over the points within span of the centre. A
# switch's conductance is the sum of its two devices' and is far smoother
# than its resistance near mid-rail. Each point is weighted by its own
# resistance, so that the fit holds the resistance to a relative error where
# it peaks. The fit must stay positive over the span.
proc model::switch_fit {levels resistances centre span} {
    measure::pair $levels $resistances 3
    if {![measure::finite $span] || $span <= 0} {
        error "span [list $span] must be a positive number"
    }
    if {![measure::finite $centre]} {
        error "centre [list $centre] is not a finite number"
    }
    set xs {}
    set conductances {}
    set weights {}
    foreach level $levels ohms $resistances {
        set x [expr {$level - $centre}]
        if {abs($x) > $span * (1 + 1e-9)} {
            continue
        }
        if {$ohms <= 0} {
            error "on-resistance $ohms at [format %.4g $level] V is not positive"
        }
        lappend xs $x
        lappend conductances [expr {1.0 / $ohms}]
        lappend weights [expr {double($ohms)}]
    }
    if {[llength $xs] < 7} {
        error "only [llength $xs] points lie within $span V of $centre V"
    }
    set result [polynomial_fit $xs $conductances 4 $weights]
    for {set k -50} {$k <= 50} {incr k} {
        if {[polynomial $result [expr {$span * $k / 50.0}]] <= 0} {
            error "the fitted conductance falls to zero within the span"
        }
    }
    return $result
}

# Rows of the given width from the one line that a deck echoes as
# "TAG value value ...", as a list of lists, in order.
proc model::echoed_rows {log tag width} {
    set found {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $tag} {
            lappend found [lrange $words 1 end]
        }
    }
    if {[llength $found] != 1} {
        error "the log holds [llength $found] $tag lines, not one"
    }
    set values [lindex $found 0]
    if {[llength $values] == 0 || [llength $values] % $width != 0} {
        error "the $tag line holds [llength $values] values, not rows of $width"
    }
    set rows {}
    foreach value $values {
        if {![measure::finite $value]} {
            error "the $tag line holds [list $value], which is not a finite number"
        }
    }
    for {set k 0} {$k < [llength $values]} {incr k $width} {
        lappend rows [lrange $values $k [expr {$k + $width - 1}]]
    }
    return $rows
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

# Offset, cosine and sine terms of a sine of known frequency, fitted by least
# squares to samples at the given times, as {offset cosine sine}.
proc model::sine_fit {times samples frequency} {
    measure::pair $times $samples 4
    if {![measure::finite $frequency] || $frequency <= 0} {
        error "frequency [list $frequency] must be a positive number"
    }
    set pi [expr {acos(-1)}]
    set gram [lrepeat 3 [lrepeat 3 0.0]]
    set moment [lrepeat 3 0.0]
    foreach time $times value $samples {
        set phase [expr {2.0 * $pi * $frequency * $time}]
        set basis [list 1.0 [expr {cos($phase)}] [expr {sin($phase)}]]
        for {set row 0} {$row < 3} {incr row} {
            set a [lindex $basis $row]
            lset moment $row [expr {[lindex $moment $row] + $a * $value}]
            for {set column 0} {$column < 3} {incr column} {
                lset gram $row $column [expr {[lindex $gram $row $column] + $a * [lindex $basis $column]}]
            }
        }
    }

    # Every entry of the normal matrix is at most the count, so a determinant
    # this small against the count cubed means that the instants cannot tell
    # the sine from the offset or from the cosine.
    set count [llength $times]
    set determinant [determinant $gram]
    if {abs($determinant) < 1e-9 * $count ** 3} {
        error "the sampling instants do not resolve a sine at $frequency Hz"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $gram
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $moment $row]
        }
        lappend result [expr {[determinant $replaced] / $determinant}]
    }
    return $result
}

# Power of the fitted sine over the mean square of what the fit leaves, in dB.
# With a noiseless record this is the distortion alone.
proc model::fit_sndr {times samples frequency} {
    lassign [sine_fit $times $samples $frequency] offset cosine sine
    set pi [expr {acos(-1)}]
    set residual 0.0
    set total 0.0
    foreach time $times value $samples {
        set phase [expr {2.0 * $pi * $frequency * $time}]
        set error [expr {$value - $offset - $cosine * cos($phase) - $sine * sin($phase)}]
        set residual [expr {$residual + $error * $error}]
        set total [expr {$total + $value * $value}]
    }
    set residual [expr {$residual / [llength $samples]}]
    set total [expr {$total / [llength $samples]}]
    set signal [expr {($cosine * $cosine + $sine * $sine) / 2.0}]
    if {$signal <= 1e-24 * $total} {
        error "the record holds no sine at $frequency Hz"
    }
    # below 240 dB the residual is rounding, not distortion
    if {$residual <= 1e-24 * $signal} {
        error "the record holds no distortion, so its SNDR is undefined"
    }
    return [expr {10.0 * log10($signal / $residual)}]
}

# Mean delay from each reference time to the first crossing of a level by a
# signal in the given sense (rise or fall) at or after it. Each crossing must
# come within the limit, so that a wrong edge or a missing one fails.
proc model::edge_delay {times signal level edge references limit} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not [list $edge]"
    }
    if {![measure::finite $limit] || $limit <= 0} {
        error "limit [list $limit] must be a positive number"
    }
    measure::numbers $references "reference list" 1
    set crossings [measure::crossings $times $signal $level $edge]
    set total 0.0
    foreach reference $references {
        measure::inside $times $reference "reference time"
        set found {}
        foreach crossing $crossings {
            if {$crossing >= $reference} {
                set found $crossing
                break
            }
        }
        if {$found eq "" || $found - $reference > $limit} {
            error "no $edge edge through $level within [format %.4g $limit] s of [format %.6g $reference] s"
        }
        set total [expr {$total + $found - $reference}]
    }
    return [expr {$total / [llength $references]}]
}

# One run of the model in Icarus: the stimulus parameters of
# benches/model_bench.sv go to its top, and the rest to the model inside it
# through a module of defparams. Returns the table of held values that the
# bench writes, as a dict of columns. Every read must find READY high.
proc model::icarus {root directory name parameters} {
    return [icarus_finish [icarus_start $root $directory $name $parameters]]
}

# icarus_start compiles a run and starts it in the background, and
# icarus_finish waits for it and reads its table.
proc model::icarus_start {root directory name parameters} {
    set stimulus {VDD PERIOD RELEASE GAIN RAMP_START RAMP_END FREQUENCY AMPLITUDE STEP CLOCK_DELAY FIRST_SAMPLE SAMPLES TONE}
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
    set channel [open |[list vvp -n $binary +out=$out >>& $log] w]
    return [list $channel $name $out $log]
}

proc model::icarus_stop {handle} {
    lassign $handle channel
    foreach process [pid $channel] {
        catch {exec kill $process}
    }
    catch {close $channel}
}

proc model::icarus_finish {handle} {
    lassign $handle channel name out log
    if {[catch {close $channel} message]} {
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

# The figures that a log prints for each gain as NAME_gGAIN = value, as a
# dict of dicts by gain and name. Each must be printed once.
proc model::gain_figures {log names gains} {
    if {[llength $gains] == 0} {
        error "no gains given"
    }
    set wanted {}
    foreach gain $gains {
        foreach name $names {
            lappend wanted ${name}_g$gain
        }
    }
    set values [measure::printed $log $wanted]
    set result [dict create]
    foreach gain $gains {
        foreach name $names {
            dict set result $gain $name [dict get $values ${name}_g$gain]
        }
    }
    return $result
}

# Static gain error in percent at a hold gain: the slope of the straight line
# through held against input levels, over the gain, less one.
proc model::gain_error {levels held gain} {
    measure::pair $levels $held 3
    if {![measure::finite $gain] || $gain <= 0} {
        error "gain [list $gain] must be a positive number"
    }
    set span [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    if {$span <= 1e-9 * [tcl::mathfunc::max {*}[lmap level $levels {expr {abs($level)}}]]} {
        error "the input levels do not spread, so no gain fits"
    }
    lassign [measure::line_fit $levels $held] slope intercept
    return [expr {($slope / $gain - 1.0) * 100.0}]
}

# The hold loop's text with an offset source in series with each of the
# differential loop's voltage injection sources, driven by the node OFFSET,
# so that a servo can set the output level. Each source line must appear
# exactly once.
proc model::offset_loop {text} {
    set result {}
    set found [dict create p 0 n 0]
    foreach line [split $text \n] {
        if {[regexp {^vinject([pn])\s+(\S+)\s+(sum[pn]dm)\s+(.*)$} $line -> side input summing rest]} {
            dict incr found $side
            set sign [expr {$side eq "p" ? -0.5 : 0.5}]
            lappend result "vinject$side $input offset$side $rest" "eoffset$side offset$side $summing offset 0 $sign"
            continue
        }
        lappend result $line
    }
    dict for {side count} $found {
        if {$count != 1} {
            error "the hold loop has $count lines of vinject$side on its summing node, not one"
        }
    }
    return [join $result \n]
}

# Static loop gain from a loop's magnitude in dB and phase in degrees at one
# frequency, |T| / cos(phase), which is the real part of 1/T inverted. A leak
# that lowers the loop gain below that frequency and a pole above it each
# move only the imaginary part of 1/T to first order. A phase beyond 60
# degrees leaves no static region to read.
proc model::static_loop {frequencies decibels degrees frequency} {
    measure::pair $frequencies $decibels 2
    measure::pair $frequencies $degrees 2
    if {![measure::finite $frequency] || $frequency <= 0} {
        error "frequency [list $frequency] must be a positive number"
    }
    lassign [measure::interpolate $frequencies $decibels $frequency] decibel
    lassign [measure::interpolate $frequencies $degrees $frequency] degree
    set pi [expr {acos(-1)}]
    set phase [expr {atan2(sin($degree * $pi / 180.0), cos($degree * $pi / 180.0))}]
    if {abs($phase) > $pi / 3.0} {
        error "the loop's phase is [format %.1f $degree] degrees at [format %.4g $frequency] Hz, beyond 60"
    }
    return [expr {pow(10.0, $decibel / 20.0) / cos($phase)}]
}

# The fall of the static loop gain with the output, relative to its value at
# zero output: the even quartic 1 + curve v^2 + quartic v^4 fitted to loop
# gains at output levels, as {curve quartic}. Every loop gain must be
# positive.
proc model::loop_shape {levels loops} {
    measure::pair $levels $loops 4
    foreach loop $loops {
        if {$loop <= 0} {
            error "loop gain $loop is not positive"
        }
    }
    lassign [polynomial_fit [lmap level $levels {expr {$level * $level}}] $loops 2] centre curve quartic
    if {$centre <= 0} {
        error "the fitted loop gain at zero output is $centre"
    }
    return [list [expr {$curve / $centre}] [expr {$quartic / $centre}]]
}
