
set output build/layout/ota_cmfb.gds
random seed 1
load ota_cmfb -silent

# geometry helpers, all in um

proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc cut {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track {layer y x1 x2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.38}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# stacked vias from Metal1 up to Metal4 at one point, with pads between
proc stack {x y {from 1} {to 4}} {
    for {set layer $from} {$layer < $to} {incr layer} {
        if {$layer > $from} {
            rect m$layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        cut via$layer $x $y
    }
}

# transistors of the kit's generator: the active area's lower left corner
# is at (x, y), and the gate contacts sit above it (top) or below it
proc device {name type x y w l nf {gate top}} {
    set width [expr {$nf * ($l + 0.38) + 0.30}]
    set top [expr {$gate eq "top"}]
    set side [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set below [expr {$top ? ($type eq "pmos" ? 0.31 : 0.18) : 0.37}]
    set above [expr {$top ? 0.37 : ($type eq "pmos" ? 0.31 : 0.18)}]
    set expected [list [expr {$x - $side}] [expr {$y - $below}] \
        [expr {$x + $width + $side}] [expr {$y + $w + $above}]]
    box values [snap [lindex $expected 0]] [snap [lindex $expected 1]] \
        [snap [lindex $expected 0]] [snap [lindex $expected 1]]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf topc $top botc [expr {!$top}] \
        viagate 0 conn_gates 0 doports 0 guard 0
    # the strips and gates below are placed from this geometry, so stop on any other
    foreach got [box values] want $expected {
        if {abs($got - $want) > 0.003} {
            error "$name: the generator drew [box values], not $expected"
        }
    }
}

proc strip {x l j} {
    expr {$x + 0.15 + $j * ($l + 0.38)}
}

proc finger {x l k} {
    expr {$x + 0.15 + ($k + 0.5) * ($l + 0.38)}
}

# Metal1 bar over the gate contacts of fingers first to last
proc bar {x y w l first last {gate top}} {
    set half [expr {max(0.18, ($l - 0.04) / 2.0)}]
    set x1 [expr {[finger $x $l $first] - $half}]
    set x2 [expr {[finger $x $l $last] + $half}]
    if {$gate eq "top"} {
        rect m1 $x1 [expr {$y + $w + 0.14}] $x2 [expr {$y + $w + 0.44}]
    } else {
        rect m1 $x1 [expr {$y - 0.44}] $x2 [expr {$y - 0.14}]
    }
}

# gate bar up to the Metal3 gate track of a level above (or below) the row
proc gate_via {xf edge level {gate top}} {
    set sign [expr {$gate eq "top" ? 1 : -1}]
    set center [expr {$edge + $sign * (0.35 + 0.8 * $level)}]
    cut via1 $xf [expr {$edge + $sign * 0.29}]
    rect m2 [expr {$xf - 0.18}] [expr {$edge + $sign * 0.19}] [expr {$xf + 0.18}] [expr {$center + $sign * 0.25}]
    cut via2 $xf $center
    return $center
}

proc gate_level {edge level {gate top}} {
    set sign [expr {$gate eq "top" ? 1 : -1}]
    expr {$edge + $sign * (0.35 + 0.8 * $level)}
}

# dummy fingers at both ends: gate tied to the outer strip, which is wired
# like a source
proc dummies {x y w l nf} {
    set edge [expr {$y + $w}]
    set half [expr {max(0.13, ($l - 0.04) / 2.0)}]
    rect m1 [expr {[strip $x $l 0] - 0.15}] [expr {$edge - 0.07}] \
        [expr {[finger $x $l 0] - $half + 0.06}] [expr {$edge + 0.30}]
    rect m1 [expr {[finger $x $l [expr {$nf - 1}]] + $half - 0.06}] [expr {$edge - 0.07}] \
        [expr {[strip $x $l $nf] + 0.15}] [expr {$edge + 0.30}]
}

# Via2 from the strips onto a Metal3 track across the row
proc strip_vias {x l strips y} {
    foreach j $strips {
        cut via2 [strip $x $l $j] $y
    }
}

# Metal2 jumpers from source strips down to the tie under the row
proc jumpers {x y l strips} {
    foreach j $strips {
        set xs [strip $x $l $j]
        rect m2 [expr {$xs - 0.1}] [expr {$y - 0.80}] [expr {$xs + 0.1}] [expr {$y + 0.10}]
        cut via1 $xs [expr {$y - 0.60}]
    }
}

# substrate tie (psd) or well tie (nsd), 0.4 um tall, under the row at y
proc tie {kind x1 x2 y {metal1 {}}} {
    rect ${kind}d $x1 [expr {$y - 0.80}] $x2 [expr {$y - 0.40}]
    rect ${kind}c [expr {$x1 + 0.07}] [expr {$y - 0.68}] [expr {$x2 - 0.07}] [expr {$y - 0.52}]
    if {$metal1 eq {}} {
        set metal1 [list $x1 $x2]
    }
    rect m1 [lindex $metal1 0] [expr {$y - 0.80}] [lindex $metal1 1] [expr {$y - 0.40}]
}

proc odd {first last} {
    set found {}
    for {set j $first} {$j <= $last} {incr j 2} {
        lappend found $j
    }
    return $found
}

# one-finger NMOS 0.5 um wide on the sense node: its drain strip rises to
# Metal3 at y + 0.15, its source drops to the tie, and its gate rises one
# level; returns the drain strip, the finger and the gate level
proc sense_nmos {name x y l drain} {
    device $name nmos $x $y 0.5 $l 1
    set xd [strip $x $l $drain]
    rect m2 [expr {$xd - 0.18}] [expr {$y + 0.03}] [expr {$xd + 0.18}] [expr {$y + 0.47}]
    cut via2 $xd [expr {$y + 0.15}]
    jumpers $x $y $l [expr {1 - $drain}]
    bar $x $y 0.5 $l 0 0
    set xf [finger $x $l 0]
    list $xd $xf [gate_via $xf [expr {$y + 0.5}] 0]
}

# Metal1 bars over groups of fingers that share a gate net, one gate via
# each to the level of that net
proc gate_groups {x y w l groups} {
    foreach {first last level} $groups {
        bar $x $y $w $l $first $last
        gate_via [finger $x $l [expr {($first + $last) / 2}]] [expr {$y + $w}] $level
    }
}

# Via2 from the drain strips 2, 4, ... to the track of each strip's net, in
# the order of the pattern; returns each net's mean strip x and strip count
proc drains {x y l pattern tracks} {
    set nets [lsort -unique $pattern]
    foreach net $nets {
        set sum($net) 0.0
        set count($net) 0
    }
    set index 0
    foreach net $pattern {
        set xs [strip $x $l [expr {2 + 2 * $index}]]
        cut via2 $xs [dict get $tracks $net]
        set sum($net) [expr {$sum($net) + $xs}]
        incr count($net)
        incr index
    }
    set result {}
    foreach net $nets {
        dict set result $net [list [expr {$sum($net) / $count($net)}] $count($net)]
    }
    return $result
}

# centroid of a device from {x y strips} parts, printed into the log
proc centroid {name parts} {
    set sx 0.0
    set sy 0.0
    set total 0
    foreach {x y count} $parts {
        set sx [expr {$sx + $x * $count}]
        set sy [expr {$sy + $y * $count}]
        incr total $count
    }
    set cx [expr {$sx / $total}]
    set cy [expr {$sy / $total}]
    puts [format "centroid %-9s x %7.3f um  y %7.3f um  over %d parts" $name $cx $cy $total]
    list $cx $cy
}

# placement: rows bottom to top, y at the lower edge of the active area
set y_sink_a 0.8
set y_sink_b 8.6
set y_tail 16.4
set y_cascode_n 29.2
set y_clamp 41.3
set y_input_a 53.8
set y_input_b 67.0
set y_cascode_p 81.0
set y_source_a 95.0
set y_source_b 106.8
set vdd_x 33.5
set vss_x 34.5

# Metal4 columns of the core, mirrored about x = 0 where a net has two sides
array set column {
    fold_high 11.0 fold_low 8.0 out 13.5 sense 19.0 vbn 24.0 tail_p -5.5 vbp 5.5
    input 2.5 vbpc 0.0 vbnc -4.0 pd -9.5 vcmfb 16.5
}

# fold sinks: two rows of one interleaved device each, P and N drains in
# ABBA order in the lower row and BAAB in the upper, so that both centroids
# fall on the centre of the pair of rows
set x_sink -21.57
foreach {name y pattern} [list MSINKA $y_sink_a {p n n p p n n p} MSINKB $y_sink_b {n p p n n p p n}] {
    set top [expr {$y + 5}]
    device $name nmos $x_sink $y 5 2 18
    dummies $x_sink $y 5 2 18
    bar $x_sink $y 5 2 1 16
    foreach k {4 13} {
        gate_via [finger $x_sink 2 $k] $top 0
    }
    jumpers $x_sink $y 2 [concat 0 [odd 1 17] 18]
    set found [drains $x_sink $y 2 $pattern [list p [expr {$y + 1.5}] n [expr {$y + 3.5}]]]
    foreach side {p n} sign {-1 1} track {1.5 3.5} {
        lappend sink_parts($side) [lindex [dict get $found $side] 0] [expr {$y + 2.5}] [lindex [dict get $found $side] 1]
        track m3 [expr {$y + $track}] [expr {[strip $x_sink 2 2] - 0.3}] [expr {[strip $x_sink 2 16] + 0.3}]
        cut via3 [expr {$sign * $column(fold_low)}] [expr {$y + $track}]
    }
    set center [gate_level $top 0]
    track m3 $center [expr {[finger $x_sink 2 1] - 0.3}] [expr {[finger $x_sink 2 16] + 0.3}]
    cut via3 $column(vcmfb) $center
    set vcmfb_y($name) $center
}
centroid MSINKP $sink_parts(p)
centroid MSINKN $sink_parts(n)
tie ps -21.57 21.57 $y_sink_a [list [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}]]

# over-range clamps at the ends of the upper sink row: shunt (drain on the
# output, gate on the sense node), sense load (gate on VBN) and sense reset
# (gate on PD)
set y $y_sink_b
set top [expr {$y + 5}]
foreach {side sign} {p -1 n 1} {
    set out OUT[string toupper $side]
    set x [expr {$sign < 0 ? -23.92 : 22.6}]
    device MSHUNT[string toupper $side] nmos $x $y 4 0.13 2
    cut via2 [strip $x 0.13 1] [expr {$y + 2.5}]
    jumpers $x $y 0.13 {0 2}
    bar $x $y 4 0.13 0 1
    set xf [finger $x 0.13 [expr {$sign < 0 ? 1 : 0}]]
    set center [gate_via $xf [expr {$y + 4}] 0]
    track m3 $center [expr {$xf + $sign * 0.25}] [expr {$sign * ($column(sense) - 0.2)}]
    cut via3 [expr {$sign * $column(sense)}] $center
    track m3 [expr {$y + 2.5}] [expr {[strip $x 0.13 1] + $sign * 0.3}] [expr {$sign * ($column(out) - 0.3)}]
    cut via3 [expr {$sign * $column(out)}] [expr {$y + 2.5}]

    set x [expr {$sign < 0 ? -26.68 : 25.0}]
    lassign [sense_nmos MLOAD[string toupper $side] $x $y 1 [expr {$sign < 0 ? 1 : 0}]] xd xf center
    track m3 [expr {$y + 0.15}] [expr {$xd + $sign * 0.2}] [expr {$sign * ($column(sense) - 0.2)}] 0.38
    cut via3 [expr {$sign * $column(sense)}] [expr {$y + 0.15}]
    track m3 $center [expr {$xf + $sign * 0.25}] [expr {$sign * ($column(vbn) - 0.3)}]
    cut via3 [expr {$sign * $column(vbn)}] $center
    set vbn_load_y $center

    set x [expr {$sign < 0 ? -28.6 : 27.79}]
    lassign [sense_nmos MSENSEOFF[string toupper $side] $x $y 0.13 [expr {$sign < 0 ? 1 : 0}]] xr xf center
    track m3 [expr {$y + 0.15}] [expr {$xr + $sign * 0.2}] $xd 0.38
    track m3 $center [expr {$xf - 0.25}] [expr {$xf + 0.25}]
    cut via3 $xf $center
    set pd_y 14.6
    vline m4 $xf [expr {$center - 0.25}] [expr {$pd_y + 0.25}]
    cut via4 $xf $pd_y
    set pd_x($side) $xf
}
track m5 $pd_y [expr {$pd_x(p) - 0.25}] [expr {$pd_x(n) + 0.25}] 0.4
cut via4 $column(pd) $pd_y
tie ps -29.0 29.0 $y [list [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}]]

# N tail in two halves about the NMOS inputs, which form one common-centroid
# row of 10 um fingers, and the power-down switch on the P tail; the tail
# keeps the 5 um fingers of its VBN diode
set y $y_tail
set top [expr {$y + 5}]
set x_tail_left -26.19
set x_tail_right 13.57
foreach {name x} [list MTAILNL $x_tail_left MTAILNR $x_tail_right] {
    device $name nmos $x $y 5 0.5 14
    dummies $x $y 5 0.5 14
    bar $x $y 5 0.5 1 12
    foreach k {3 10} {
        gate_via [finger $x 0.5 $k] $top 0
    }
    jumpers $x $y 0.5 [concat 0 [odd 1 13] 14]
    strip_vias $x 0.5 {2 4 6 8 10 12} [expr {$y + 1.5}]
    set sign [expr {$x < 0 ? -1 : 1}]
    set center [gate_level $top 0]
    if {$sign < 0} {
        track m3 $center [expr {-$column(vbn) - 0.3}] [expr {[finger $x 0.5 12] + 0.3}]
    } else {
        track m3 $center [expr {[finger $x 0.5 1] - 0.3}] [expr {$column(vbn) + 0.3}]
    }
    cut via3 [expr {$sign * $column(vbn)}] $center
}
# eight 10 um fingers per input at l=1u: four of 20 um would raise every
# row above by 10 um, while the wider row fits in the core's width
set x -12.57
set top [expr {$y + 10}]
device MINPUTN nmos $x $y 10 1 18
dummies $x $y 10 1 18
gate_groups $x $y 10 1 {1 2 0 3 6 1 7 10 0 11 14 1 15 16 0}
strip_vias $x 1 [concat 0 [odd 1 17] 18] [expr {$y + 1.5}]
track m3 [expr {$y + 1.5}] [expr {[strip $x_tail_left 0.5 2] - 0.3}] [expr {[strip $x_tail_right 0.5 12] + 0.3}]
set found [drains $x $y 1 {a b b a a b b a} [list a [expr {$y + 2.75}] b [expr {$y + 4.0}]]]
centroid M1N [list [lindex [dict get $found a] 0] [expr {$y + 5}] [lindex [dict get $found a] 1]]
centroid M2N [list [lindex [dict get $found b] 0] [expr {$y + 5}] [lindex [dict get $found b] 1]]
track m3 [expr {$y + 2.75}] [expr {[strip $x 1 2] - 0.3}] [expr {$column(fold_high) + 0.3}]
cut via3 $column(fold_high) [expr {$y + 2.75}]
track m3 [expr {$y + 4.0}] [expr {-$column(fold_high) - 0.3}] [expr {[strip $x 1 14] + 0.3}]
cut via3 -$column(fold_high) [expr {$y + 4.0}]
set center [gate_level $top 0]
track m3 $center [expr {[finger $x 1 1] - 0.3}] [expr {[finger $x 1 16] + 0.3}]
cut via3 -$column(input) $center
set input_n(0) $center
set center [gate_level $top 1]
track m3 $center [expr {[finger $x 1 3] - 0.3}] [expr {[finger $x 1 14] + 0.3}]
cut via3 $column(input) $center
set input_n(1) $center
set top [expr {$y + 5}]

set x -27.42
device MPOWERDOWN nmos $x $y 1 0.13 1
jumpers $x $y 0.13 1
cut via2 [strip $x 0.13 0] [expr {$y + 0.5}]
track m3 [expr {$y + 0.5}] [expr {[strip $x 0.13 0] - 0.2}] [expr {$column(tail_p) + 0.2}] 0.38
cut via3 $column(tail_p) [expr {$y + 0.5}]
bar $x $y 1 0.13 0 0
set center [gate_via [finger $x 0.13 0] [expr {$y + 1}] 6]
track m3 $center [expr {[finger $x 0.13 0] - 0.2}] [expr {$column(pd) + 0.2}]
cut via3 $column(pd) $center
set pd_top $center
tie ps -27.42 26.19 $y [list [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}]]

# NMOS cascodes in 10 um fingers, mirrored about the centre
set y $y_cascode_n
set top [expr {$y + 10}]
foreach {side sign} {p -1 n 1} {
    set x [expr {$sign < 0 ? -14.75 : 0.65}]
    device MCASCL[string toupper $side] nmos $x $y 10 1 10
    dummies $x $y 10 1 10
    bar $x $y 10 1 1 8
    foreach k {2 7} {
        gate_via [finger $x 1 $k] $top 0
    }
    strip_vias $x 1 [concat 0 [odd 1 9] 10] [expr {$y + 1.0}]
    strip_vias $x 1 {2 4 6 8} [expr {$y + 2.5}]
    track m3 [expr {$y + 1.0}] [expr {[strip $x 1 0] - 0.3}] [expr {[strip $x 1 10] + 0.3}]
    cut via3 [expr {$sign * $column(fold_low)}] [expr {$y + 1.0}]
    set out [expr {$sign * $column(out)}]
    track m3 [expr {$y + 2.5}] [expr {min([strip $x 1 2], $out) - 0.3}] [expr {max([strip $x 1 8], $out) + 0.3}]
    cut via3 $out [expr {$y + 2.5}]
}
set vbnc_y [gate_level $top 0]
track m3 $vbnc_y [expr {[finger -14.75 1 1] - 0.3}] [expr {[finger 0.65 1 8] + 0.3}]
cut via3 $column(vbnc) $vbnc_y
tie ps -14.75 14.75 $y [list [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}]]

# rail-hold clamps in one n-well on VBN: source on a lower fold node, gate on
# the other, drain on VSS
set y $y_clamp
set top [expr {$y + 10}]
foreach {side sign level} {p -1 0 n 1 1} {
    set x [expr {$sign < 0 ? -8.11 : 5.16}]
    device MFOLDCLAMP[string toupper $side] pmos $x $y 10 0.15 5
    bar $x $y 10 0.15 0 4
    foreach k {1 3} {
        gate_via [finger $x 0.15 $k] $top $level
    }
    strip_vias $x 0.15 {0 2 4} [expr {$y + 1.0}]
    strip_vias $x 0.15 {1 3 5} [expr {$y + 2.5}]
    track m3 [expr {$y + 1.0}] [expr {[strip $x 0.15 0] - 0.3}] [expr {[strip $x 0.15 5] + 0.3}]
    cut via3 [expr {$sign * $column(fold_low)}] [expr {$y + 1.0}]
    set center [gate_level $top $level]
    if {$sign < 0} {
        track m3 $center [expr {[finger $x 0.15 1] - 0.3}] [expr {$column(fold_low) + 0.3}]
        cut via3 $column(fold_low) $center
    } else {
        track m3 $center [expr {-$column(fold_low) - 0.3}] [expr {[finger $x 0.15 3] + 0.3}]
        cut via3 -$column(fold_low) $center
    }
}
track m3 [expr {$y + 2.5}] [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}]
foreach sign {-1 1} {
    cut via3 [expr {$sign * $vss_x}] [expr {$y + 2.5}]
}
set clamp_vss_y [expr {$y + 2.5}]
tie ns -8.11 8.11 $y
rect nwell -8.42 [expr {$y - 1.04}] 8.42 [expr {$top + 0.31}]
stack 0 [expr {$y - 0.6}] 1 3
track m3 [expr {$y - 0.6}] [expr {-$column(vbn) - 0.3}] [expr {$column(vbn) + 0.3}]
foreach sign {-1 1} {
    cut via3 [expr {$sign * $column(vbn)}] [expr {$y - 0.6}]
}
set vbn_top [expr {$y - 0.6}]

# upper fold clamps in the substrate beside that well: source on an upper
# fold node, gate on the other, drain on VDD, and a substrate tie each
foreach {side sign level sources drains} {p -1 2 {0 2} {1 3} n 1 3 {1 3} {0 2}} {
    set x [expr {$sign < 0 ? -11.0 : 9.11}]
    device MHIGHCLAMP[string toupper $side] nmos $x $y 10 0.15 3
    bar $x $y 10 0.15 0 2
    set xf [finger $x 0.15 1]
    gate_via $xf $top $level
    strip_vias $x 0.15 $sources [expr {$y + 1.0}]
    strip_vias $x 0.15 $drains [expr {$y + 4.0}]
    set own [expr {$sign * $column(fold_high)}]
    set xs [lmap j $sources {strip $x 0.15 $j}]
    track m3 [expr {$y + 1.0}] [expr {min($own, [lindex $xs 0]) - 0.3}] [expr {max($own, [lindex $xs end]) + 0.3}]
    cut via3 $own [expr {$y + 1.0}]
    set xd [strip $x 0.15 [expr {$sign < 0 ? 3 : 0}]]
    track m3 [expr {$y + 4.0}] [expr {$xd - $sign * 0.3}] [expr {$sign * ($vdd_x + 0.3)}]
    cut via3 [expr {$sign * $vdd_x}] [expr {$y + 4.0}]
    set center [gate_level $top $level]
    track m3 $center [expr {$xf + $sign * 0.3}] [expr {-$own - $sign * 0.3}]
    cut via3 [expr {-$own}] $center
    set edge [expr {$sign < 0 ? $x + 1.89 : $x}]
    tie ps $x [expr {$x + 1.89}] $y [lsort -real [list $edge [expr {$sign * ($vss_x + 0.3)}]]]
    stack [expr {$sign * $vss_x}] [expr {$y - 0.6}]
}
set high_clamp_vdd_y [expr {$y + 4.0}]

# DTMOS inputs: one finger per well, A (M1P, INP) and B (M2P, INN), in two
# rows of ABBA and BAAB order with a dummy well on VDD at each end
set l 0.25
# wells on INP and INN keep 1.8 um of p-well between them (NW.b1)
set pitch 3.35
foreach {row y order} [list 0 $y_input_a "DABBAABBAABBAABBAD" 1 $y_input_b "DBAABBAABBAABBAABD"] {
    set top [expr {$y + 10}]
    for {set i 0} {$i < 18} {incr i} {
        set x [expr {($i - 8.5) * $pitch - 0.465}]
        set kind [string index $order $i]
        device M$kind$row$i pmos $x $y 10 $l 1
        rect nwell [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 1.24}] [expr {$top + 1.09}]
        rect nsd $x [expr {$top + 0.45}] [expr {$x + 0.93}] [expr {$top + 0.85}]
        rect nsc [expr {$x + 0.07}] [expr {$top + 0.57}] [expr {$x + 0.86}] [expr {$top + 0.73}]
        if {$kind eq "D"} {
            set outer [expr {$i == 0 ? -$vdd_x - 0.3 : $vdd_x + 0.3}]
            rect m1 [expr {$x - 0.0}] [expr {$top - 0.07}] [expr {$x + 0.93}] [expr {$top + 0.85}]
            rect m1 [expr {min($x, $outer)}] [expr {$top + 0.14}] [expr {max($x + 0.93, $outer)}] [expr {$top + 0.85}]
            continue
        }
        rect m1 $x [expr {$top + 0.14}] [expr {$x + 0.93}] [expr {$top + 0.85}]
        gate_via [finger $x $l 0] $top [expr {$kind eq "A" ? 0 : 1}]
        cut via2 [strip $x $l 1] [expr {$y + 1.5}]
        cut via2 [strip $x $l 0] [expr {$y + ($kind eq "A" ? 4.0 : 6.5)}]
        lappend input_parts($kind) [finger $x $l 0] [expr {$y + 5}] 1
    }
    track m3 [expr {$y + 1.5}] -25.3 25.75
    cut via3 $column(tail_p) [expr {$y + 1.5}]
    track m3 [expr {$y + 4.0}] -25.75 25.3
    cut via3 $column(fold_low) [expr {$y + 4.0}]
    track m3 [expr {$y + 6.5}] -25.75 25.3
    cut via3 -$column(fold_low) [expr {$y + 6.5}]
    foreach {level sign} {0 -1 1 1} {
        set center [gate_level $top $level]
        track m3 $center -25.45 25.45
        cut via3 [expr {$sign * $column(input)}] $center
        set input_p($row,$level) $center
    }
}
centroid M1P $input_parts(A)
centroid M2P $input_parts(B)

# DTMOS cascodes, each in its own VBPC well tied at its top, and the output
# sensors, each in a well on its output tied below, raised so that their
# gates meet the cascodes' gate track
set y $y_cascode_p
set top [expr {$y + 10}]
set l 0.25
set y_sensor [expr {$y + 5}]
foreach {side sign} {p -1 n 1} {
    set x [expr {$sign < 0 ? -15.37 : 1.21}]
    device MCASCH[string toupper $side] pmos $x $y 10 $l 22
    dummies $x $y 10 $l 22
    set x1 [expr {[finger $x $l 1] - 0.18}]
    set x2 [expr {[finger $x $l 20] + 0.18}]
    rect m1 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.85}]
    rect nsd $x1 [expr {$top + 0.45}] $x2 [expr {$top + 0.85}]
    rect nsc [expr {$x1 + 0.07}] [expr {$top + 0.57}] [expr {$x2 - 0.07}] [expr {$top + 0.73}]
    rect nwell [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 14.47}] [expr {$top + 1.09}]
    foreach k {5 16} {
        gate_via [finger $x $l $k] $top 0
    }
    strip_vias $x $l [concat 0 [odd 1 21] 22] [expr {$y + 1.0}]
    strip_vias $x $l [odd 2 20] [expr {$y + 7.5}]
    track m3 [expr {$y + 1.0}] [expr {[strip $x $l 0] - 0.3}] [expr {[strip $x $l 22] + 0.3}]
    cut via3 [expr {$sign * $column(fold_high)}] [expr {$y + 1.0}]

    set x [expr {$sign < 0 ? -20.61 : 17.79}]
    device MSENSE[string toupper $side] pmos $x $y_sensor 5 $l 4
    bar $x $y_sensor 5 $l 0 3
    gate_via [finger $x $l 1] $top 0
    tie ns $x [expr {$x + 2.82}] $y_sensor
    rect nwell [expr {$x - 0.31}] [expr {$y_sensor - 1.04}] [expr {$x + 3.13}] [expr {$top + 0.31}]
    jumpers $x $y_sensor $l {1 3}
    strip_vias $x $l {0 2 4} [expr {$y_sensor + 1.0}]
    strip_vias $x $l {1 3} [expr {$y + 7.5}]
    track m3 [expr {$y_sensor + 1.0}] [expr {[strip $x $l 0] - 0.3}] [expr {[strip $x $l 4] + 0.3}]
    cut via3 [expr {$sign * $column(sense)}] [expr {$y_sensor + 1.0}]
    track m3 [expr {$y + 7.5}] [expr {$sign * 20.13}] [expr {$sign * 1.55}]
    cut via3 [expr {$sign * $column(out)}] [expr {$y + 7.5}]
}
set vbpc_y [gate_level $top 0]
track m3 $vbpc_y -20.6 20.6
cut via3 $column(vbpc) $vbpc_y

# fold sources and P tail in 10 um fingers: two rows of one interleaved
# device each in one VDD well, the upper row the lower one reversed, so that
# each device's drains pair up point-symmetrically about the centre
set x_source -14.23
set pattern {p n t t n p p n t t n p p n t}
foreach {name y order} [list MSOURCEA $y_source_a $pattern MSOURCEB $y_source_b [lreverse $pattern]] {
    set top [expr {$y + 10}]
    device $name pmos $x_source $y 10 0.5 32
    dummies $x_source $y 10 0.5 32
    bar $x_source $y 10 0.5 1 30
    foreach k {4 15 26} {
        gate_via [finger $x_source 0.5 $k] $top 0
    }
    jumpers $x_source $y 0.5 [concat 0 [odd 1 31] 32]
    set tracks [list p [expr {$y + 1.0}] t [expr {$y + 2.5}] n [expr {$y + 4.0}]]
    set found [drains $x_source $y 0.5 $order $tracks]
    foreach net {p n t} {
        lappend source_parts($net) [lindex [dict get $found $net] 0] [expr {$y + 5}] [lindex [dict get $found $net] 1]
        track m3 [dict get $tracks $net] [expr {[strip $x_source 0.5 2] - 0.3}] [expr {[strip $x_source 0.5 30] + 0.3}]
    }
    cut via3 -$column(fold_high) [dict get $tracks p]
    cut via3 $column(fold_high) [dict get $tracks n]
    cut via3 $column(tail_p) [dict get $tracks t]
    tie ns $x_source [expr {-$x_source}] $y [list [expr {-$vdd_x - 0.3}] [expr {$vdd_x + 0.3}]]
    set center [gate_level $top 0]
    track m3 $center [expr {[finger $x_source 0.5 1] - 0.3}] [expr {[finger $x_source 0.5 30] + 0.3}]
    cut via3 $column(vbp) $center
    set vbp_y($name) $center
}
centroid MSOURCEP $source_parts(p)
centroid MSOURCEN $source_parts(n)
centroid MTAILP $source_parts(t)
rect nwell [expr {$x_source - 0.31}] [expr {$y_source_a - 1.04}] [expr {-$x_source + 0.31}] [expr {$y_source_b + 10.31}]

# CMFB switches: one column per transmission gate, NMOS on top with its gate
# above, PMOS below with its gate below, and a Metal3 bus between them
set x_cmfb 39.0
set y_pmos 20.0
set y_nmos 31.0
set bus_nets {refresh_bottom_n refresh_top_n OUTN VBCM VCMO VCMFB OUTP refresh_bottom_p refresh_top_p}
for {set t 0} {$t < 9} {incr t} {
    set bus_y([lindex $bus_nets $t]) [expr {22.7 + 0.8 * $t}]
}
set k 0
foreach {name level a b wide} {
    TOPSAMPLEP 0 refresh_top_p OUTP 0 BOTTOMSAMPLEP 0 refresh_bottom_p VCMFB 0
    TOPREFERENCEP 1 refresh_top_p VCMO 0 BOTTOMREFERENCEP 1 refresh_bottom_p VBCM 0
    RESETP 2 OUTP VCMO 1 RESETFEEDBACK 2 VCMFB VBCM 1 RESETN 2 OUTN VCMO 1
    BOTTOMREFERENCEN 1 refresh_bottom_n VBCM 0 TOPREFERENCEN 1 refresh_top_n VCMO 0
    BOTTOMSAMPLEN 0 refresh_bottom_n VCMFB 0 TOPSAMPLEN 0 refresh_top_n OUTN 0
} {
    set x [expr {$x_cmfb + 2.0 * $k}]
    set wn [expr {$wide ? 1.0 : 0.5}]
    set wp [expr {2 * $wn}]
    device ${name}_N nmos $x [expr {$y_nmos - $wn}] $wn 0.13 1
    device ${name}_P pmos $x $y_pmos $wp 0.13 1 bottom
    bar $x [expr {$y_nmos - $wn}] $wn 0.13 0 0
    bar $x $y_pmos $wp 0.13 0 0 bottom
    set xf [finger $x 0.13 0]
    gate_via $xf $y_nmos $level
    gate_via $xf $y_pmos $level bottom
    foreach j {0 1} net [list $a $b] {
        set xs [strip $x 0.13 $j]
        rect m2 [expr {$xs - 0.1}] [expr {$y_pmos + $wp - 0.2}] [expr {$xs + 0.1}] [expr {$y_nmos - $wn + 0.2}]
        cut via2 $xs $bus_y($net)
        lappend bus_x($net) $xs
    }
    incr k
}
set x_end [expr {$x_cmfb + 2.0 * ($k - 1) + 0.81}]
foreach level {0 1 2} {
    set clock_y(n$level) [gate_level $y_nmos $level]
    set clock_y(p$level) [gate_level $y_pmos $level bottom]
    track m3 $clock_y(n$level) [expr {$x_cmfb + 0.1}] [expr {$x_end + 1.0}]
    track m3 $clock_y(p$level) [expr {$x_cmfb + 0.1}] [expr {$x_end + 1.0}]
}
rect nwell [expr {$x_cmfb - 0.31}] [expr {$y_pmos - 3.24}] [expr {$x_end + 0.31}] [expr {$y_pmos + 2.31}]
tie ns $x_cmfb $x_end [expr {$y_pmos - 2.2}] [list [expr {$vdd_x - 0.3}] $x_end]
tie ps $x_cmfb $x_end [expr {$y_nmos + 3.4}] [list [expr {$vss_x - 0.3}] $x_end]

# CMFB capacitors above the switches: bottom plate (Metal5) down from its
# margin, top plate (TopMetal1) down through a tab and TopVia1
set x 37.0
foreach {name size top bottom} {
    CSENSEP 8.17 OUTP VCMFB CREFRESHP 5.77 refresh_top_p refresh_bottom_p
    CREFRESHN 5.77 refresh_top_n refresh_bottom_n CSENSEN 8.17 OUTN VCMFB
} {
    set plate [expr {$size + 1.2}]
    box values [snap $x] 37.0 [snap $x] 37.0
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set xb [expr {$x + 1.0}]
    cut via4 $xb 37.3
    rect m4 [expr {$xb - 0.19}] 37.05 [expr {$xb + 0.19}] 37.55
    vline m4 $xb 37.55 [expr {$bus_y($bottom) - 0.25}]
    cut via3 $xb $bus_y($bottom)
    lappend bus_x($bottom) $xb
    set xt [expr {$x + $plate - 1.7}]
    rect m6 [expr {$xt - 0.82}] 34.9 [expr {$xt + 0.82}] 37.9
    rect m5 [expr {$xt - 0.4}] 34.5 [expr {$xt + 0.4}] 35.96
    cut via5 $xt 35.55 0.62
    cut via4 $xt 34.8
    vline m4 $xt 35.05 [expr {$bus_y($top) - 0.25}]
    cut via3 $xt $bus_y($top)
    lappend bus_x($top) $xt
    set drop($name) [list $xb $xt]
    set x [expr {$x + $plate + 1.0}]
}
lappend bus_x(VCMO) [expr {$x_end + 0.7}]
lappend bus_x(VBCM) [expr {$x_end + 0.7}]
foreach net $bus_nets {
    set xs [lsort -real $bus_x($net)]
    track m3 $bus_y($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
}

# OUTP, OUTN and VCMFB from the core to the CMFB on Metal5
foreach {from to y} [list -$column(out) [lindex $drop(CSENSEP) 1] 30.0 \
    $column(out) [lindex $drop(CSENSEN) 1] 27.0 $column(vcmfb) [lindex $drop(CSENSEP) 0] 28.0] {
    track m5 $y [expr {$from - 0.25}] [expr {$to + 0.25}] 0.4
    cut via4 $from $y
    cut via4 $to $y
}


# Metal4 columns of the core
foreach sign {-1 1} {
    vline m4 [expr {$sign * $column(fold_high)}] [expr {$y_tail + 2.5}] [expr {$y_source_b + 4.25}]
    vline m4 [expr {$sign * $column(fold_low)}] [expr {$y_sink_a + 1.25}] [expr {$y_input_b + 6.75}]
    vline m4 [expr {$sign * $column(out)}] [expr {$y_sink_b + 2.25}] [expr {$y_cascode_p + 7.75}]
    vline m4 [expr {$sign * $column(sense)}] [expr {$y_sink_b - 0.10}] [expr {$y_sensor + 1.25}]
    vline m4 [expr {$sign * $column(vbn)}] [expr {$vbn_load_y - 0.25}] [expr {$vbn_top + 0.25}]
    vline m4 [expr {$sign * $column(input)}] [expr {$input_n(0) - 0.25}] [expr {$input_p(1,1) + 0.25}]
}
vline m4 $column(tail_p) [expr {$y_tail + 0.25}] [expr {$y_source_b + 2.75}]
vline m4 $column(vbp) [expr {$vbp_y(MSOURCEA) - 0.25}] [expr {$vbp_y(MSOURCEB) + 0.25}]
vline m4 $column(vbpc) [expr {$vbpc_y - 0.25}] [expr {$vbpc_y + 1.0}]
vline m4 $column(vbnc) [expr {$vbnc_y - 0.25}] [expr {$vbnc_y + 1.0}]
vline m4 $column(pd) [expr {$pd_y - 0.25}] [expr {$pd_top + 0.25}]
vline m4 $column(vcmfb) [expr {$vcmfb_y(MSINKA) - 0.25}] 28.4

# supply columns: VDD and VSS ties of every row meet them through stacks
vline m4 -$vdd_x [expr {$high_clamp_vdd_y - 0.3}] [expr {$y_source_b - 0.1}] 0.6
vline m4 $vdd_x [expr {$y_pmos - 3.3}] [expr {$y_source_b - 0.1}] 0.6
vline m4 -$vss_x [expr {$y_sink_a - 1.1}] [expr {$clamp_vss_y + 0.3}] 0.6
vline m4 $vss_x [expr {$y_sink_a - 1.1}] [expr {max($y_nmos + 3.3, $clamp_vss_y + 0.3)}] 0.6
stack $vdd_x [expr {$y_pmos - 2.8}]
stack $vss_x [expr {$y_nmos + 2.8}]
foreach sign {-1 1} {
    foreach y [list [expr {$y_source_a - 0.6}] [expr {$y_source_b - 0.6}] \
        [expr {$y_input_a + 10.5}] [expr {$y_input_b + 10.5}]] {
        stack [expr {$sign * $vdd_x}] $y
    }
    foreach y [list [expr {$y_sink_a - 0.6}] [expr {$y_sink_b - 0.6}] [expr {$y_tail - 0.6}] \
        [expr {$y_cascode_n - 0.6}]] {
        stack [expr {$sign * $vss_x}] $y
    }
}

# ports, in the order of the schematic
pin VDD m4 [expr {$vdd_x - 0.3}] [expr {$y_pmos - 3.3}] [expr {$vdd_x + 0.3}] [expr {$y_source_b - 0.1}]
pin VSS m4 [expr {$vss_x - 0.3}] [expr {$y_sink_a - 1.1}] [expr {$vss_x + 0.3}] [expr {$y_nmos + 3.3}]
pin INP m4 [expr {-$column(input) - 0.19}] [expr {$input_n(0) - 0.25}] [expr {-$column(input) + 0.19}] [expr {$input_p(1,1) + 0.25}]
pin INN m4 [expr {$column(input) - 0.19}] [expr {$input_n(0) - 0.25}] [expr {$column(input) + 0.19}] [expr {$input_p(1,1) + 0.25}]
pin OUTP m4 [expr {-$column(out) - 0.19}] [expr {$y_sink_b + 2.25}] [expr {-$column(out) + 0.19}] [expr {$y_cascode_p + 7.75}]
pin OUTN m4 [expr {$column(out) - 0.19}] [expr {$y_sink_b + 2.25}] [expr {$column(out) + 0.19}] [expr {$y_cascode_p + 7.75}]
pin VBP m4 [expr {$column(vbp) - 0.19}] [expr {$vbp_y(MSOURCEA) - 0.25}] [expr {$column(vbp) + 0.19}] [expr {$vbp_y(MSOURCEB) + 0.25}]
pin VBN m4 [expr {-$column(vbn) - 0.19}] [expr {$vbn_load_y - 0.25}] [expr {-$column(vbn) + 0.19}] [expr {$vbn_top + 0.25}]
pin VBPC m4 [expr {$column(vbpc) - 0.19}] [expr {$vbpc_y - 0.25}] [expr {$column(vbpc) + 0.19}] [expr {$vbpc_y + 1.0}]
pin VBNC m4 [expr {$column(vbnc) - 0.19}] [expr {$vbnc_y - 0.25}] [expr {$column(vbnc) + 0.19}] [expr {$vbnc_y + 1.0}]
pin VCMO m3 $x_end [expr {$bus_y(VCMO) - 0.25}] [expr {$x_end + 1.0}] [expr {$bus_y(VCMO) + 0.25}]
pin VBCM m3 $x_end [expr {$bus_y(VBCM) - 0.25}] [expr {$x_end + 1.0}] [expr {$bus_y(VBCM) + 0.25}]
pin VCMFB m4 [expr {$column(vcmfb) - 0.19}] [expr {$vcmfb_y(MSINKA) - 0.25}] [expr {$column(vcmfb) + 0.19}] 28.4
foreach {name row level} {PH1 n 0 PH1B p 0 PH2 n 1 PH2B p 1 RST n 2 RSTB p 2} {
    set y $clock_y($row$level)
    pin $name m3 $x_end [expr {$y - 0.25}] [expr {$x_end + 1.0}] [expr {$y + 0.25}]
}
pin PD m4 [expr {$column(pd) - 0.19}] [expr {$pd_y - 0.25}] [expr {$column(pd) + 0.19}] [expr {$pd_top + 0.25}]

gds write $output
quit -noprompt
