namespace eval measure {
    namespace export printed read_table column interpolate crossings settle_time \
        mean_between line_fit inl worst phase_margin figure
}

# checks shared by the procedures

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value * 0 == 0}} finite]} {
        return 0
    }
    return $finite
}

proc measure::numbers {values what {least 1}} {
    if {[llength $values] < $least} {
        error "$what has [llength $values] values, at least $least are needed"
    }

    # min and max fail on any token that is no number, and NaN, so only
    # an infinity is left to look for
    if {![catch {
        set high [tcl::mathfunc::max {*}$values]
        set low [tcl::mathfunc::min {*}$values]
    }] && [finite $high] && [finite $low]} {
        return
    }
    set index 0
    foreach value $values {
        if {![finite $value]} {
            error "$what holds [list $value] at index $index, which is not a finite number"
        }
        incr index
    }
}

proc measure::pair {xs ys least} {
    if {[llength $xs] != [llength $ys]} {
        error "x and y lists differ in length ([llength $xs] and [llength $ys])"
    }
    numbers $xs "x list" $least
    numbers $ys "y list" $least
}

# An x axis may repeat a value, because ngspice can write two rows at one
# breakpoint and a printed time can round two steps to one number. A repeated
# x is a step of zero width, and a lookup at that x takes the last row. An x
# that falls is an error, since no simulator writes one.
proc measure::axis {xs} {
    set previous [lindex $xs 0]
    set index 0
    foreach x $xs {
        if {$x < $previous} {
            error "x falls from $previous to $x at index $index"
        }
        set previous $x
        incr index
    }
    if {!([lindex $xs end] > [lindex $xs 0])} {
        error "x list spans no interval"
    }
}

proc measure::inside {xs x what} {
    if {![finite $x]} {
        error "$what [list $x] is not a finite number"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$what $x lies outside the data, [lindex $xs 0] to [lindex $xs end]"
    }
}

# index of the last x not above the given one
proc measure::locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc measure::value_at {xs ys x} {
    set i [locate $xs $x]
    if {$i == [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# x where a segment meets a level; the ends lie on opposite sides of it
proc measure::meet {x0 y0 x1 y1 level} {
    return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / double($y1 - $y0)}]
}

# values printed by a tool as "name = value", each name exactly once
proc measure::printed {log names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && $name in $names} {
            if {[dict exists $values $name]} {
                error "$name is printed twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no $name in the log"
        }
        if {![finite [dict get $values $name]]} {
            error "$name is [list [dict get $values $name]], not a finite number"
        }
    }
    return $values
}

# tables written by wrdata

proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines [list $number $line]
        }
    }
    if {[llength $lines] < 2} {
        error "$path holds no header and rows (set wr_vecnames before wrdata)"
    }

    lassign [lindex $lines 0] number header
    if {[catch {llength $header} width] || $width == 0} {
        error "$path: header line $number cannot be read"
    }
    set seen {}
    foreach name $header {
        if {[finite $name]} {
            error "$path: header line $number holds the number $name (set wr_vecnames before wrdata)"
        }
        set key [string tolower $name]
        if {$key in $seen} {
            error "$path: column $name is repeated (set wr_singlescale, and write complex vectors as real ones)"
        }
        lappend seen $key
    }

    # The row check uses a character class and min and max over the row,
    # because a test of every token in a loop takes seconds on a long run.
    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        if {[regexp {[^-+.eE0-9 \t\r]} $line]} {
            error "$path: line $number holds a token that is not a number"
        }
        if {[llength $line] != $width} {
            error "$path: line $number has [llength $line] values for $width columns"
        }
        if {[catch {
            set high [tcl::mathfunc::max {*}$line]
            set low [tcl::mathfunc::min {*}$line]
        }] || ![finite $high] || ![finite $low]} {
            error "$path: line $number holds a value that is not a finite number"
        }
        lappend rows $line
    }

    set table [dict create]
    set column 0
    foreach name $header {
        dict set table $name [lmap row $rows {lindex $row $column}]
        incr column
    }
    return $table
}

# v(xdut.outp), V(XDUT.OUTP) and xdut.outp name one column, as do i(vdd) and
# vdd#branch.
proc measure::canonical {name} {
    set name [string tolower [string trim $name]]
    if {[regexp {^v\((.*)\)$} $name -> inner]} {
        return $inner
    }
    if {[regexp {^i\((.*)\)$} $name -> inner]} {
        return "$inner#branch"
    }
    return $name
}

proc measure::column {table name} {
    if {[dict exists $table $name]} {
        return [dict get $table $name]
    }
    set wanted [canonical $name]
    set found {}
    foreach key [dict keys $table] {
        if {[canonical $key] eq $wanted} {
            lappend found $key
        }
    }
    if {[llength $found] == 0} {
        error "no column $name among [dict keys $table]"
    }
    if {[llength $found] > 1} {
        error "column $name is ambiguous among $found"
    }
    return [dict get $table [lindex $found 0]]
}

# waveform measurements

# x may be a list of points, which checks the data once for all of them
proc measure::interpolate {xs ys x} {
    pair $xs $ys 2
    axis $xs
    if {[llength $x] == 0} {
        error "no x given"
    }
    set result {}
    foreach point $x {
        inside $xs $point "x"
        lappend result [value_at $xs $ys $point]
    }
    return $result
}

proc measure::crossings {xs ys level edge} {
    pair $xs $ys 2
    axis $xs
    if {![finite $level]} {
        error "level [list $level] is not a finite number"
    }
    if {$edge ni {rise fall either}} {
        error "edge must be rise, fall or either, not [list $edge]"
    }

    # a point at the level counts as above it
    set result {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    set above [expr {$y0 >= $level}]
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        set now [expr {$y1 >= $level}]
        if {$now != $above} {
            if {$edge eq "either" || ($now && $edge eq "rise") || (!$now && $edge eq "fall")} {
                lappend result [meet $x0 $y0 $x1 $y1 $level]
            }
            set above $now
        }
        set x0 $x1
        set y0 $y1
    }
    return $result
}

proc measure::settle_time {xs ys final band from} {
    pair $xs $ys 2
    axis $xs
    if {![finite $final]} {
        error "final value [list $final] is not a finite number"
    }
    if {![finite $band] || $band <= 0} {
        error "band [list $band] must be a positive number"
    }
    inside $xs $from "start"
    if {$from >= [lindex $xs end]} {
        error "start $from leaves no data after it"
    }
    if {abs([lindex $ys end] - $final) > $band} {
        error "the last point, [lindex $ys end], lies outside $final +/- $band: never settled"
    }

    set first [expr {[locate $xs $from] + 1}]
    set times [concat [list $from] [lrange $xs $first end]]
    set values [concat [list [value_at $xs $ys $from]] [lrange $ys $first end]]

    set last -1
    set index 0
    foreach y $values {
        if {abs($y - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    set x0 [lindex $times $last]
    set y0 [lindex $values $last]
    set x1 [lindex $times [expr {$last + 1}]]
    set y1 [lindex $values [expr {$last + 1}]]
    set edge [expr {$y0 > $final ? $final + $band : $final - $band}]
    return [expr {[meet $x0 $y0 $x1 $y1 $edge] - $from}]
}

proc measure::mean_between {xs ys x1 x2} {
    pair $xs $ys 2
    axis $xs
    inside $xs $x1 "start"
    inside $xs $x2 "end"
    if {!($x2 > $x1)} {
        error "end $x2 must lie after start $x1"
    }

    set first [expr {[locate $xs $x1] + 1}]
    set last [locate $xs $x2]
    set times [list $x1]
    set values [list [value_at $xs $ys $x1]]
    for {set i $first} {$i <= $last} {incr i} {
        if {[lindex $xs $i] < $x2} {
            lappend times [lindex $xs $i]
            lappend values [lindex $ys $i]
        }
    }
    lappend times $x2
    lappend values [value_at $xs $ys $x2]

    set area 0.0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] \
            ya [lrange $values 0 end-1] yb [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {$area / double($x2 - $x1)}]
}

# static linearity

proc measure::line_fit {xs ys} {
    pair $xs $ys 2
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "every x is the same, so no line fits"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# three points at least, since a line meets any two exactly
proc measure::inl {xs ys} {
    pair $xs $ys 3
    lassign [line_fit $xs $ys] slope intercept
    set largest 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - $slope * $x - $intercept)}]
        if {$residual > $largest} {
            set largest $residual
        }
    }
    return $largest
}

proc measure::worst {values sense} {
    if {$sense ni {max min}} {
        error "sense must be max or min, not [list $sense]"
    }
    numbers $values "value list" 1
    return [expr {$sense eq "max" ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
}

# loop gain

proc measure::phase_margin {freqs gain_db phase_deg} {
    if {[llength $freqs] != [llength $gain_db] || [llength $freqs] != [llength $phase_deg]} {
        error "frequency, gain and phase lists differ in length"
    }
    numbers $freqs "frequency list" 2
    numbers $gain_db "gain list" 2
    numbers $phase_deg "phase list" 2
    set previous 0
    foreach f $freqs {
        if {!($f > $previous)} {
            error "frequencies must be positive and rise, $f follows $previous"
        }
        set previous $f
    }
    if {[lindex $gain_db 0] < 0} {
        error "loop gain starts at [lindex $gain_db 0] dB, below 0 dB"
    }

    # first phase into (-180, 180], then no step larger than 180 degrees
    set phase [lindex $phase_deg 0]
    while {$phase > 180} {
        set phase [expr {$phase - 360.0}]
    }
    while {$phase <= -180} {
        set phase [expr {$phase + 360.0}]
    }
    set unwrapped [list $phase]
    foreach next [lrange $phase_deg 1 end] {
        set next [expr {$next + 360.0 * round(($phase - $next) / 360.0)}]
        lappend unwrapped $next
        set phase $next
    }

    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set g0 [lindex $gain_db $i]
        set g1 [lindex $gain_db [expr {$i + 1}]]
        if {$g0 >= 0 && $g1 < 0} {
            # gain and phase are both taken as straight in log frequency
            # between points, so one share of the interval serves both
            set share [expr {$g0 / double($g0 - $g1)}]
            set p0 [lindex $unwrapped $i]
            set p1 [lindex $unwrapped [expr {$i + 1}]]
            return [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
        }
    }
    error "loop gain never falls through 0 dB"
}

# figures

proc measure::figure {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "figure name [list $name] is not an identifier"
    }
    if {![finite $value]} {
        error "figure $name has no finite value: [list $value]"
    }
    puts stdout [format "%s = %.7g" $name $value]
    flush stdout
}
