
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

# placement
set l_cascode 0.25
set y_n3 0.8
set y_n2 8.6
set y_n1 16.2
set y_p3 23.8
set y_p2 38.0
set y_p1 47.2
set vdd_x 33.5
set vss_x 34.5

# Metal4 columns of the core, mirrored about x = 0
array set column {
    fold_high 11.0 fold_low 8.0 out 13.5 sense 19.0 vbn 24.0 tail_p -5.5 vbp 5.5
    input 2.5 tail_n 0.0 vbpc 0.0 vbnc -4.0 pd -9.5 vcmfb 31.0
}

# fold sources and P tail: one VDD well with its tie below
set y $y_p1
set top [expr {$y + 5}]
foreach {name x net} {MSOURCEP -25.21 fold_high_p MTAILP -8.07 tail_p MSOURCEN 9.07 fold_high_n} {
    device $name pmos $x $y 5 0.5 18
    dummies $x $y 5 0.5 18
    bar $x $y 5 0.5 1 16
    foreach k {4 13} {
        gate_via [finger $x 0.5 $k] $top 0
    }
    jumpers $x $y 0.5 [concat 0 [odd 1 17] 18]
    strip_vias $x 0.5 [odd 2 16] [expr {$y + 2.5}]
    set drain_span($net) [list [expr {[strip $x 0.5 2] - 0.3}] [expr {[strip $x 0.5 16] + 0.3}]]
}
foreach {net x} [list fold_high_p -$column(fold_high) tail_p $column(tail_p) fold_high_n $column(fold_high)] {
    track m3 [expr {$y + 2.5}] [lindex $drain_span($net) 0] [lindex $drain_span($net) 1]
    cut via3 $x [expr {$y + 2.5}]
}
rect nwell -25.52 [expr {$y - 1.04}] 25.52 [expr {$top + 0.31}]
tie ns -25.21 25.21 $y [list [expr {-$vdd_x - 0.3}] [expr {$vdd_x + 0.3}]]
set vbp_y [gate_level $top 0]
track m3 $vbp_y -25.0 25.0
cut via3 $column(vbp) $vbp_y

# DTMOS cascodes, each in its own VBPC well tied at its top, and the output
# sensors, each in a well on its output tied below
set y $y_p2
set top [expr {$y + 5}]
set l $l_cascode
foreach {side sign} {p -1 n 1} {
    set out OUT[string toupper $side]
    set x [expr {$sign < 0 ? -15.37 : 1.21}]
    device MCASCH[string toupper $side] pmos $x $y 5 $l 22
    dummies $x $y 5 $l 22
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
    strip_vias $x $l [odd 2 20] [expr {$y + 2.5}]
    track m3 [expr {$y + 1.0}] [expr {[strip $x $l 0] - 0.3}] [expr {[strip $x $l 22] + 0.3}]
    cut via3 [expr {$sign * $column(fold_high)}] [expr {$y + 1.0}]

    set x [expr {$sign < 0 ? -20.61 : 17.79}]
    device MSENSE[string toupper $side] pmos $x $y 5 $l 4
    bar $x $y 5 $l 0 3
    gate_via [finger $x $l 1] $top 0
    tie ns $x [expr {$x + 2.82}] $y
    rect nwell [expr {$x - 0.31}] [expr {$y - 1.04}] [expr {$x + 3.13}] [expr {$top + 0.31}]
    jumpers $x $y $l {1 3}
    strip_vias $x $l {0 2 4} [expr {$y + 1.0}]
    strip_vias $x $l {1 3} [expr {$y + 2.5}]
    track m3 [expr {$y + 1.0}] [expr {[strip $x $l 0] - 0.3}] [expr {[strip $x $l 4] + 0.3}]
    cut via3 [expr {$sign * $column(sense)}] [expr {$y + 1.0}]
    track m3 [expr {$y + 2.5}] [expr {$sign * 20.13}] [expr {$sign * 1.55}]
    cut via3 [expr {$sign * $column(out)}] [expr {$y + 2.5}]
}
set vbpc_y [gate_level $top 0]
track m3 $vbpc_y -20.6 20.6
cut via3 $column(vbpc) $vbpc_y

# DTMOS inputs: one finger per well, A (M1P, INP) and B (M2P, INN) in ABBA
# order, a dummy well on VDD at each end
set y $y_p3
set top [expr {$y + 10}]
set order "DABBAABBAABBAABBAD"
# wells on INP and INN keep 1.8 um of p-well between them (NW.b1)
set pitch 3.35
for {set i 0} {$i < 18} {incr i} {
    set x [expr {($i - 8.5) * $pitch - 0.465}]
    set kind [string index $order $i]
    device M$kind$i pmos $x $y 10 $l 1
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
    set input_y($level) $center
}

# NMOS inputs, common centroid ABBA in one row, with the power-down switch
set y $y_n1
set top [expr {$y + 5}]
set x -4.55
device MINPUTN nmos $x $y 5 0.5 10
dummies $x $y 5 0.5 10
bar $x $y 5 0.5 1 2
bar $x $y 5 0.5 3 6
bar $x $y 5 0.5 7 8
foreach {k level} {1 0 8 0 4 1 5 1} {
    gate_via [finger $x 0.5 $k] $top $level
}
strip_vias $x 0.5 {0 1 3 5 7 9 10} [expr {$y + 1.0}]
strip_vias $x 0.5 {2 8} [expr {$y + 2.5}]
strip_vias $x 0.5 {4 6} [expr {$y + 4.0}]
track m3 [expr {$y + 1.0}] -4.7 4.7
cut via3 $column(tail_n) [expr {$y + 1.0}]
track m3 [expr {$y + 2.5}] [expr {[strip $x 0.5 2] - 0.3}] [expr {$column(fold_high) + 0.3}]
cut via3 $column(fold_high) [expr {$y + 2.5}]
track m3 [expr {$y + 4.0}] [expr {-$column(fold_high) - 0.3}] [expr {[strip $x 0.5 6] + 0.3}]
cut via3 -$column(fold_high) [expr {$y + 4.0}]
set center [gate_level $top 0]
track m3 $center [expr {[finger $x 0.5 1] - 0.3}] [expr {[finger $x 0.5 8] + 0.3}]
cut via3 -$column(input) $center
set input_n1(0) $center
set center [gate_level $top 1]
track m3 $center [expr {[finger $x 0.5 4] - 0.3}] [expr {$column(input) + 0.3}]
cut via3 $column(input) $center
set input_n1(1) $center

set x -7.5
device MPOWERDOWN nmos $x $y 1 0.13 1
jumpers $x $y 0.13 1
cut via2 [strip $x 0.13 0] [expr {$y + 0.5}]
track m3 [expr {$y + 0.5}] [expr {[strip $x 0.13 0] - 0.2}] [expr {$column(tail_p) + 0.2}]
cut via3 $column(tail_p) [expr {$y + 0.5}]
bar $x $y 1 0.13 0 0
set center [gate_via [finger $x 0.13 0] [expr {$y + 1}] 0]
track m3 $center [expr {$column(pd) - 0.2}] [expr {[finger $x 0.13 0] + 0.2}]
cut via3 $column(pd) $center
set pd_y $center
tie ps -8.0 5.0 $y [list [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}]]

# NMOS cascodes, with the clamp shunts and their sense loads at the ends
set y $y_n2
set top [expr {$y + 5}]
foreach {side sign} {p -1 n 1} {
    set x [expr {$sign < 0 ? -15.1 : 1.0}]
    device MCASCL[string toupper $side] nmos $x $y 5 1 10
    dummies $x $y 5 1 10
    bar $x $y 5 1 1 8
    foreach k {2 7} {
        gate_via [finger $x 1 $k] $top 0
    }
    strip_vias $x 1 [concat 0 [odd 1 9] 10] [expr {$y + 1.0}]
    strip_vias $x 1 [odd 2 8] [expr {$y + 2.5}]
    track m3 [expr {$y + 1.0}] [expr {[strip $x 1 0] - 0.3}] [expr {[strip $x 1 10] + 0.3}]
    cut via3 [expr {$sign * $column(fold_low)}] [expr {$y + 1.0}]
    track m3 [expr {$y + 2.5}] [expr {$sign * 17.55}] [expr {$sign * 1.55}]
    cut via3 [expr {$sign * $column(out)}] [expr {$y + 2.5}]

    # shunt: drain on the output, gate on the sense node, source on VSS
    set x [expr {$sign < 0 ? -17.5 : 16.69}]
    device MSHUNT[string toupper $side] nmos $x $y 4 0.13 1
    set drain [expr {$sign < 0 ? 0 : 1}]
    cut via2 [strip $x 0.13 $drain] [expr {$y + 2.5}]
    jumpers $x $y 0.13 [expr {1 - $drain}]
    bar $x $y 4 0.13 0 0
    set xf [finger $x 0.13 0]
    set center [gate_via $xf [expr {$y + 4}] 0]
    track m3 $center [expr {$xf - $sign * 0.25}] [expr {$sign * ($column(sense) + 0.2)}]
    cut via3 [expr {$sign * $column(sense)}] $center

    # sense load: drain on the sense node, gate on VBN
    set x [expr {$sign < 0 ? -22.5 : 20.82}]
    lassign [sense_nmos MLOAD[string toupper $side] $x $y 1 [expr {$sign < 0 ? 0 : 1}]] xd xf center
    track m3 [expr {$y + 0.15}] [expr {$xd + $sign * 0.2}] [expr {$sign * ($column(sense) - 0.2)}] 0.38
    cut via3 [expr {$sign * $column(sense)}] [expr {$y + 0.15}]
    track m3 $center [expr {$xf - $sign * 0.25}] [expr {$sign * ($column(vbn) + 0.2)}]
    cut via3 [expr {$sign * $column(vbn)}] $center
    set vbn_load_y $center

    # sense reset: drain on the sense node, gate on PD, source on VSS
    set x [expr {$sign < 0 ? -26.0 : 25.19}]
    lassign [sense_nmos MSENSEOFF[string toupper $side] $x $y 0.13 [expr {$sign < 0 ? 1 : 0}]] xr xf center
    track m3 [expr {$y + 0.15}] [expr {$xr + $sign * 0.2}] $xd 0.38
    track m3 $center [expr {$xf - 0.25}] [expr {$xf + 0.25}]
    cut via3 $xf $center
    vline m4 $xf [expr {$center - 0.25}] [expr {$pd_y + 0.25}]
    cut via4 $xf $pd_y
    set pd_x($side) $xf
}
track m5 $pd_y [expr {$pd_x(p) - 0.25}] [expr {$pd_x(n) + 0.25}] 0.4
cut via4 $column(pd) $pd_y
set vbnc_y [gate_level $top 0]
track m3 $vbnc_y -15.0 15.0
cut via3 $column(vbnc) $vbnc_y
tie ps -26.3 26.3 $y [list [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}]]

# fold sinks (gate VCMFB) and N tail (gate VBN), sources tied down to VSS
set y $y_n3
set top [expr {$y + 5}]
foreach {name x l drain level} [list \
    MSINKP -29.65 2 -$column(fold_low) 1 MTAILN -4.55 0.5 $column(tail_n) 0 MSINKN 5.55 2 $column(fold_low) 1
] {
    device $name nmos $x $y 5 $l 10
    dummies $x $y 5 $l 10
    bar $x $y 5 $l 1 8
    foreach k {2 7} {
        gate_via [finger $x $l $k] $top $level
    }
    jumpers $x $y $l [concat 0 [odd 1 9] 10]
    strip_vias $x $l [odd 2 8] [expr {$y + 2.5}]
    track m3 [expr {$y + 2.5}] [expr {min([strip $x $l 2], $drain) - 0.3}] [expr {max([strip $x $l 8], $drain) + 0.3}]
    cut via3 $drain [expr {$y + 2.5}]
}
set vbn_y [gate_level $top 0]
track m3 $vbn_y [expr {-$column(vbn) - 0.3}] [expr {$column(vbn) + 0.3}]
cut via3 -$column(vbn) $vbn_y
cut via3 $column(vbn) $vbn_y
set vcmfb_y [gate_level $top 1]
track m3 $vcmfb_y -29.5 [expr {$column(vcmfb) + 0.3}]
cut via3 $column(vcmfb) $vcmfb_y
tie ps -29.65 29.65 $y [list [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}]]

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
    vline m4 [expr {$sign * $column(fold_high)}] [expr {$y_n1 + 2.25}] [expr {$y_p1 + 2.75}]
    vline m4 [expr {$sign * $column(fold_low)}] [expr {$y_n3 + 2.25}] [expr {$y_p3 + 6.75}]
    vline m4 [expr {$sign * $column(out)}] [expr {$y_n2 + 2.25}] [expr {$y_p2 + 2.75}]
    vline m4 [expr {$sign * $column(sense)}] [expr {$y_n2 - 0.10}] [expr {$y_p2 + 1.25}]
    vline m4 [expr {$sign * $column(vbn)}] [expr {$vbn_y - 0.25}] [expr {$vbn_load_y + 0.25}]
    vline m4 [expr {$sign * $column(input)}] [expr {$input_n1(0) - 0.25}] [expr {$input_y(1) + 0.25}]
}
vline m4 $column(tail_p) [expr {$y_n1 + 0.25}] [expr {$y_p1 + 2.75}]
vline m4 $column(vbp) [expr {$vbp_y - 0.25}] [expr {$vbp_y + 1.0}]
vline m4 $column(tail_n) [expr {$y_n3 + 2.25}] [expr {$y_n1 + 1.25}]
vline m4 $column(vbpc) [expr {$vbpc_y - 0.25}] [expr {$vbpc_y + 1.0}]
vline m4 $column(vbnc) [expr {$vbnc_y - 0.25}] [expr {$vbnc_y + 1.0}]
vline m4 $column(pd) [expr {$pd_y - 0.6}] [expr {$pd_y + 0.6}]
vline m4 $column(vcmfb) [expr {$vcmfb_y - 0.25}] 28.4

# supply columns: VDD and VSS ties of every row meet them through stacks
vline m4 -$vdd_x [expr {$y_p3 + 10.0}] [expr {$y_p1 - 0.1}] 0.6
vline m4 $vdd_x [expr {$y_pmos - 3.3}] [expr {$y_p1 - 0.1}] 0.6
vline m4 -$vss_x [expr {$y_n3 - 1.1}] [expr {$y_n1 - 0.1}] 0.6
vline m4 $vss_x [expr {$y_n3 - 1.1}] [expr {$y_nmos + 3.3}] 0.6
stack $vdd_x [expr {$y_pmos - 2.8}]
stack $vss_x [expr {$y_nmos + 2.8}]
foreach sign {-1 1} {
    foreach y [list [expr {$y_p1 - 0.6}] [expr {$y_p3 + 10.5}]] {
        stack [expr {$sign * $vdd_x}] $y
    }
    foreach y [list [expr {$y_n3 - 0.6}] [expr {$y_n2 - 0.6}] [expr {$y_n1 - 0.6}]] {
        stack [expr {$sign * $vss_x}] $y
    }
}

# ports, in the order of the schematic
pin VDD m4 [expr {$vdd_x - 0.3}] [expr {$y_p3 + 10.0}] [expr {$vdd_x + 0.3}] [expr {$y_p1 - 0.1}]
pin VSS m4 [expr {$vss_x - 0.3}] [expr {$y_n3 - 1.1}] [expr {$vss_x + 0.3}] [expr {$y_n1 - 0.1}]
pin INP m4 [expr {-$column(input) - 0.19}] [expr {$input_n1(0) - 0.25}] [expr {-$column(input) + 0.19}] [expr {$input_y(1) + 0.25}]
pin INN m4 [expr {$column(input) - 0.19}] [expr {$input_n1(0) - 0.25}] [expr {$column(input) + 0.19}] [expr {$input_y(1) + 0.25}]
pin OUTP m4 [expr {-$column(out) - 0.19}] [expr {$y_n2 + 2.25}] [expr {-$column(out) + 0.19}] [expr {$y_p2 + 2.75}]
pin OUTN m4 [expr {$column(out) - 0.19}] [expr {$y_n2 + 2.25}] [expr {$column(out) + 0.19}] [expr {$y_p2 + 2.75}]
pin VBP m4 [expr {$column(vbp) - 0.19}] [expr {$vbp_y - 0.25}] [expr {$column(vbp) + 0.19}] [expr {$vbp_y + 1.0}]
pin VBN m4 [expr {-$column(vbn) - 0.19}] [expr {$vbn_y - 0.25}] [expr {-$column(vbn) + 0.19}] [expr {$vbn_load_y + 0.25}]
pin VBPC m4 [expr {$column(vbpc) - 0.19}] [expr {$vbpc_y - 0.25}] [expr {$column(vbpc) + 0.19}] [expr {$vbpc_y + 1.0}]
pin VBNC m4 [expr {$column(vbnc) - 0.19}] [expr {$vbnc_y - 0.25}] [expr {$column(vbnc) + 0.19}] [expr {$vbnc_y + 1.0}]
pin VCMO m3 $x_end [expr {$bus_y(VCMO) - 0.25}] [expr {$x_end + 1.0}] [expr {$bus_y(VCMO) + 0.25}]
pin VBCM m3 $x_end [expr {$bus_y(VBCM) - 0.25}] [expr {$x_end + 1.0}] [expr {$bus_y(VBCM) + 0.25}]
pin VCMFB m4 [expr {$column(vcmfb) - 0.19}] [expr {$vcmfb_y - 0.25}] [expr {$column(vcmfb) + 0.19}] 28.4
foreach {name row level} {PH1 n 0 PH1B p 0 PH2 n 1 PH2B p 1 RST n 2 RSTB p 2} {
    set y $clock_y($row$level)
    pin $name m3 $x_end [expr {$y - 0.25}] [expr {$x_end + 1.0}] [expr {$y + 0.25}]
}
pin PD m4 [expr {$column(pd) - 0.19}] [expr {$pd_y - 0.6}] [expr {$column(pd) + 0.19}] [expr {$pd_y + 0.6}]

gds write $output
quit -noprompt
