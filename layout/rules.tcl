namespace eval rules {
    # GDS layer/datatype of each layer the rules read, from the SG13G2
    # Layout Rules, section 2
    variable layer_numbers {
        activ 1/0
        nsd 7/0
        nsd_block 7/21
        psd 14/0
        nwell 31/0
        pwell_block 46/21
    }

    # reach of a substrate tie in nm, LU.b in section 7.2.2
    variable reach 20000

    # rule, GDS layer, width and parallel run that must be exceeded, and the
    # space required, all in nm, from sections 5.16, 5.17 and 5.25. The
    # rules exempt inductors from TM2.bR, but Magic does not read the IND
    # layer, so an inductor would be checked here like any other line.
    variable metal_rules {
        M1.e 8/0 300 1000 220
        M1.f 8/0 10000 10000 600
        M2.e 10/0 390 1000 240
        M2.f 10/0 10000 10000 600
        M3.e 30/0 390 1000 240
        M3.f 30/0 10000 10000 600
        M4.e 50/0 390 1000 240
        M4.f 50/0 10000 10000 600
        M5.e 67/0 390 1000 240
        M5.f 67/0 10000 10000 600
        TM2.bR 134/0 5000 50000 5000
    }
}

# interval lists

# Each item starts with x1 and x2. Touching intervals merge, so no two
# intervals of the result share an end.
proc rules::union_intervals {items} {
    set result {}
    set low {}
    foreach item [lsort -integer -index 0 $items] {
        lassign $item x1 x2
        if {$low eq {}} {
            set low $x1
            set high $x2
        } elseif {$x1 <= $high} {
            if {$x2 > $high} {
                set high $x2
            }
        } else {
            lappend result $low $high
            set low $x1
            set high $x2
        }
    }
    if {$low ne {}} {
        lappend result $low $high
    }
    return $result
}

# Two flat interval lists combined by or, and, or not. Both are sorted and
# disjoint, so each boundary switches one list in or out.
proc rules::combine {operation first second} {
    if {![llength $second]} {
        return [expr {$operation eq "and" ? {} : $first}]
    }
    if {![llength $first]} {
        return [expr {$operation eq "or" ? $second : {}}]
    }
    set count_first [llength $first]
    set count_second [llength $second]
    set i 0
    set j 0
    set in_first 0
    set in_second 0
    set inside 0
    set result {}
    while {$i < $count_first || $j < $count_second} {
        if {$j >= $count_second || ($i < $count_first && [lindex $first $i] <= [lindex $second $j])} {
            set x [lindex $first $i]
        } else {
            set x [lindex $second $j]
        }
        if {$i < $count_first && [lindex $first $i] == $x} {
            set in_first [expr {$i % 2 == 0}]
            incr i
        }
        if {$j < $count_second && [lindex $second $j] == $x} {
            set in_second [expr {$j % 2 == 0}]
            incr j
        }
        switch -- $operation {
            or {set now [expr {$in_first || $in_second}]}
            and {set now [expr {$in_first && $in_second}]}
            not {set now [expr {$in_first && !$in_second}]}
            default {error "unknown operation $operation"}
        }
        if {$now != $inside} {
            lappend result $x
            set inside $now
        }
    }
    return $result
}

# regions

# A region is a list of rectangles {x1 y1 x2 y2} in nm, which may overlap.
# Its slabs are {y1 y2 intervals}, one for each band of y in which the
# merged x intervals stay the same, from the bottom up.
proc rules::slabs {rectangles} {
    set ys {}
    set starts [dict create]
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} {
            continue
        }
        lappend ys $y1 $y2
        dict lappend starts $y1 [list $x1 $x2 $y2]
    }
    set ys [lsort -integer -unique $ys]

    set active {}
    set result {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set kept {}
        foreach item $active {
            if {[lindex $item 2] > $low} {
                lappend kept $item
            }
        }
        if {[dict exists $starts $low]} {
            lappend kept {*}[dict get $starts $low]
        }
        set active $kept
        set result [append_slab $result $low $high [union_intervals $active]]
    }
    return $result
}

proc rules::append_slab {slabs low high intervals} {
    if {![llength $intervals]} {
        return $slabs
    }
    if {[llength $slabs] && [lindex $slabs end 1] == $low && [lindex $slabs end 2] eq $intervals} {
        lset slabs end 1 $high
    } else {
        lappend slabs [list $low $high $intervals]
    }
    return $slabs
}

proc rules::rectangles {slabs} {
    set open [dict create]
    set result {}
    foreach slab $slabs {
        lassign $slab low high intervals
        set next [dict create]
        foreach {x1 x2} $intervals {
            set key [list $x1 $x2]
            if {[dict exists $open $key] && [lindex [dict get $open $key] 1] == $low} {
                dict set next $key [list [lindex [dict get $open $key] 0] $high]
                dict unset open $key
            } else {
                dict set next $key [list $low $high]
            }
        }
        dict for {key span} $open {
            lappend result [list [lindex $key 0] [lindex $span 0] [lindex $key 1] [lindex $span 1]]
        }
        set open $next
    }
    dict for {key span} $open {
        lappend result [list [lindex $key 0] [lindex $span 0] [lindex $key 1] [lindex $span 1]]
    }
    return $result
}

proc rules::boolean {operation first second} {
    set first [slabs $first]
    set second [slabs $second]
    set ys {}
    foreach slab [concat $first $second] {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -integer -unique $ys]

    set i 0
    set j 0
    set result {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        while {$i < [llength $first] && [lindex $first $i 1] <= $low} {
            incr i
        }
        while {$j < [llength $second] && [lindex $second $j 1] <= $low} {
            incr j
        }
        set a {}
        if {$i < [llength $first] && [lindex $first $i 0] <= $low} {
            set a [lindex $first $i 2]
        }
        set b {}
        if {$j < [llength $second] && [lindex $second $j 0] <= $low} {
            set b [lindex $second $j 2]
        }
        set result [append_slab $result $low $high [combine $operation $a $b]]
    }
    return [rectangles $result]
}

proc rules::merge {rectangles} {
    return [rectangles [slabs $rectangles]]
}

proc rules::bounds {rectangles} {
    if {![llength $rectangles]} {
        return {}
    }
    lassign [lindex $rectangles 0] left bottom right top
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$x1 < $left} {set left $x1}
        if {$y1 < $bottom} {set bottom $y1}
        if {$x2 > $right} {set right $x2}
        if {$y2 > $top} {set top $y2}
    }
    return [list $left $bottom $right $top]
}

# Every x interval of every slab grown by the distance, or shrunk where
# the distance is negative. An interval that shrinks to nothing is dropped.
proc rules::stretch {rectangles distance} {
    set result {}
    foreach slab [slabs $rectangles] {
        lassign $slab low high intervals
        set items {}
        foreach {x1 x2} $intervals {
            set a [expr {$x1 - $distance}]
            set b [expr {$x2 + $distance}]
            if {$a < $b} {
                lappend items [list $a $b]
            }
        }
        set result [append_slab $result $low $high [union_intervals $items]]
    }
    return [rectangles $result]
}

# Grow or shrink by a square of half side d, as a step along x and then
# one along y. A line exactly 2d wide shrinks to nothing.
proc rules::square {rectangles distance} {
    return [transpose [stretch [transpose [stretch $rectangles $distance]] $distance]]
}

# the parts of a region wider than twice the half width
proc rules::wide_parts {rectangles half_width} {
    return [merge [square [square $rectangles [expr {-$half_width}]] $half_width]]
}

proc rules::transpose {rectangles} {
    set result {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        lappend result [list $y1 $x1 $y2 $x2]
    }
    return $result
}

# Connected parts; rectangles that only touch at a corner stay apart, as
# in the kit's merged polygons.
proc rules::components {rectangles} {
    set rectangles [merge $rectangles]
    set count [llength $rectangles]
    set parent {}
    set by_bottom [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
        dict lappend by_bottom [lindex $rectangles $i 1] $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rectangles $i] x1 - x2 y2
        if {![dict exists $by_bottom $y2]} {
            continue
        }
        foreach j [dict get $by_bottom $y2] {
            lassign [lindex $rectangles $j] u1 - u2
            if {min($x2, $u2) > max($x1, $u1)} {
                set a [find_root $parent $i]
                set b [find_root $parent $j]
                if {$a != $b} {
                    lset parent $a $b
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root $parent $i] [lindex $rectangles $i]
    }
    return [dict values $groups]
}

proc rules::find_root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# Boundary edges {position low high normal} parallel to x, with normal +1
# where the region lies below the edge.
proc rules::horizontal_edges {rectangles} {
    set result {}
    set previous {}
    foreach slab [slabs $rectangles] {
        lassign $slab low high intervals
        if {$previous ne {} && [lindex $previous 1] == $low} {
            set below [lindex $previous 2]
        } else {
            if {$previous ne {}} {
                foreach {x1 x2} [lindex $previous 2] {
                    lappend result [list [lindex $previous 1] $x1 $x2 1]
                }
            }
            set below {}
        }
        foreach {x1 x2} [combine not $below $intervals] {
            lappend result [list $low $x1 $x2 1]
        }
        foreach {x1 x2} [combine not $intervals $below] {
            lappend result [list $low $x1 $x2 -1]
        }
        set previous $slab
    }
    if {$previous ne {}} {
        foreach {x1 x2} [lindex $previous 2] {
            lappend result [list [lindex $previous 1] $x1 $x2 1]
        }
    }
    return $result
}

# wide-metal spacing

# The metal's boundary edges parallel to x, indexed by line and by the
# positions of each normal.
proc rules::edge_index {metal} {
    set edges [horizontal_edges $metal]
    set on_line [dict create]
    set positions [dict create 1 {} -1 {}]
    foreach edge $edges {
        lassign $edge position low high normal
        dict lappend on_line [list $position $normal] [list $low $high]
        dict lappend positions $normal $position
    }
    foreach normal {1 -1} {
        dict set positions $normal [lsort -integer -unique [dict get $positions $normal]]
    }
    return [list $on_line $positions]
}

# Spaces parallel to x, each {gap run box}, where an edge of the wide parts
# faces a metal edge across less than the space over more than the run.
# The wide edge is taken whole, so that a stub on a wide line does not cut
# its run. Where two wide lines face each other the same
# space is found from both sides, so overlapping finds on one pair of
# lines are joined.
proc rules::facing_pairs {index wide space run} {
    lassign $index on_line positions
    set found [dict create]
    foreach edge [horizontal_edges $wide] {
        lassign $edge position low high normal
        set opposite [expr {-$normal}]
        set list [dict get $positions $opposite]
        if {$normal > 0} {
            set k [expr {[lsearch -integer -sorted -bisect $list $position] + 1}]
        } else {
            set k [lsearch -integer -sorted -bisect $list [expr {$position - 1}]]
        }
        for {} {$k >= 0 && $k < [llength $list]} {incr k $normal} {
            set other [lindex $list $k]
            if {abs($other - $position) >= $space} {
                break
            }
            foreach span [dict get $on_line [list $other $opposite]] {
                lassign $span other_low other_high
                set from [expr {max($low, $other_low)}]
                set to [expr {min($high, $other_high)}]
                if {$to - $from > $run} {
                    dict lappend found [lsort -integer [list $position $other]] [list $from $to]
                }
            }
        }
    }

    set result {}
    dict for {lines spans} $found {
        lassign $lines bottom top
        foreach {from to} [union_intervals $spans] {
            lappend result [list [expr {$top - $bottom}] [expr {$to - $from}] [list $from $bottom $to $top]]
        }
    }
    return $result
}

# A merged metal layer with its edges along x and along y, the latter
# found on the layer transposed.
proc rules::metal_layer {rectangles} {
    set metal [merge $rectangles]
    return [list $metal [edge_index $metal] [edge_index [transpose $metal]]]
}

# Violations of one wide-metal rule, each {gap run box} in nm, where the box
# is the space between the two edges.
proc rules::wide_space {rectangles width run space} {
    return [wide_space_layer [metal_layer $rectangles] $width $run $space]
}

proc rules::wide_space_layer {layer width run space} {
    if {$width % 2} {
        error "width $width nm is odd; the erosion needs half of it in whole nm"
    }
    lassign $layer metal along_x along_y
    set wide [wide_parts $metal [expr {$width / 2}]]
    if {![llength $wide]} {
        return {}
    }
    set result [facing_pairs $along_x $wide $space $run]
    foreach pair [facing_pairs $along_y [transpose $wide] $space $run] {
        lassign $pair gap length box
        lappend result [list $gap $length [lindex [transpose [list $box]] 0]]
    }
    return [lsort -command compare_box -index 2 $result]
}

# latch-up

proc rules::point_distance {x y rectangles} {
    set best {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        set dx [expr {max($x1 - $x, 0, $x - $x2)}]
        set dy [expr {max($y1 - $y, 0, $y - $y2)}]
        set squared [expr {double($dx) * $dx + double($dy) * $dy}]
        if {$best eq {} || $squared < $best} {
            set best $squared
        }
    }
    if {$best eq {}} {
        return Inf
    }
    return [expr {sqrt($best)}]
}

# Corners of the ties that can be the nearest point of a tie. A corner
# with three quadrants covered, or two sharing a side, is never nearest.
proc rules::tie_corners {ties} {
    set corners [dict create]
    foreach rectangle $ties {
        lassign $rectangle x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            if {[dict exists $corners [list $x $y]]} {
                continue
            }
            set covered {}
            foreach {dx dy} {0.5 0.5 -0.5 0.5 -0.5 -0.5 0.5 -0.5} {
                set px [expr {$x + $dx}]
                set py [expr {$y + $dy}]
                set in 0
                foreach other $ties {
                    lassign $other u1 v1 u2 v2
                    if {$u1 < $px && $px < $u2 && $v1 < $py && $py < $v2} {
                        set in 1
                        break
                    }
                }
                lappend covered $in
            }
            set count [tcl::mathop::+ {*}$covered]
            set sides [expr {[lindex $covered 0] + [lindex $covered 1] == 2
                || [lindex $covered 1] + [lindex $covered 2] == 2
                || [lindex $covered 2] + [lindex $covered 3] == 2
                || [lindex $covered 3] + [lindex $covered 0] == 2}]
            dict set corners [list $x $y] [expr {$count < 3 && !$sides}]
        }
    }
    set result {}
    dict for {corner useful} $corners {
        if {$useful} {
            lappend result $corner
        }
    }
    return $result
}

# The point of a rectangle farthest from a set of centres lies at one of
# its corners, where a bisector of two centres crosses its sides, or at a
# circumcentre of three. The rectangle's centre is added, since the
# farthest point from a tie's side can lie there.
proc rules::candidate_points {piece centers} {
    lassign $piece x1 y1 x2 y2
    set points [list [list $x1 $y1] [list $x2 $y1] [list $x1 $y2] [list $x2 $y2] \
        [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]]
    set count [llength $centers]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $centers $i] ax ay
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $centers $j] bx by
            set u [expr {2 * ($bx - $ax)}]
            set v [expr {2 * ($by - $ay)}]
            set w [expr {$bx * $bx + $by * $by - $ax * $ax - $ay * $ay}]
            if {$u != 0} {
                foreach y [list $y1 $y2] {
                    set x [expr {double($w - $v * $y) / $u}]
                    if {$x >= $x1 && $x <= $x2} {
                        lappend points [list $x $y]
                    }
                }
            }
            if {$v != 0} {
                foreach x [list $x1 $x2] {
                    set y [expr {double($w - $u * $x) / $v}]
                    if {$y >= $y1 && $y <= $y2} {
                        lappend points [list $x $y]
                    }
                }
            }
            for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
                lassign [lindex $centers $k] cx cy
                set u2 [expr {2 * ($cx - $ax)}]
                set v2 [expr {2 * ($cy - $ay)}]
                set w2 [expr {$cx * $cx + $cy * $cy - $ax * $ax - $ay * $ay}]
                set determinant [expr {$u * $v2 - $u2 * $v}]
                if {$determinant == 0} {
                    continue
                }
                set x [expr {double($w * $v2 - $w2 * $v) / $determinant}]
                set y [expr {double($u * $w2 - $u2 * $w) / $determinant}]
                if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                    lappend points [list $x $y]
                }
            }
        }
    }
    return $points
}

# A point {x y distance} of a shape beyond reach of every tie, the
# farthest of those tested, or {} when every part of the shape lies within
# reach. The parts of the shape outside the ties' reach along x and y are
# left over. A point there lies within reach only through a tie corner, so
# those parts are tested against discs about the corners, which is exact.
proc rules::beyond_reach {shape ties} {
    variable reach
    lassign [bounds $shape] left bottom right top
    set nearby {}
    set crosses {}
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        if {$x1 - $right > $reach || $left - $x2 > $reach || $y1 - $top > $reach || $bottom - $y2 > $reach} {
            continue
        }
        lappend nearby $tie
        lappend crosses [list [expr {$x1 - $reach}] $y1 [expr {$x2 + $reach}] $y2] \
            [list $x1 [expr {$y1 - $reach}] $x2 [expr {$y2 + $reach}]]
    }
    set left_over [boolean not $shape $crosses]
    if {![llength $left_over]} {
        return {}
    }

    # The margin only absorbs rounding of the candidate points, which are
    # quotients of whole numbers.
    set limit [expr {double($reach) * $reach + 1e-3}]
    set centers [tie_corners $nearby]
    set outside {}
    foreach piece $left_over {
        lassign $piece x1 y1 x2 y2
        set relevant {}
        foreach center $centers {
            lassign $center cx cy
            set dx [expr {max($x1 - $cx, 0, $cx - $x2)}]
            set dy [expr {max($y1 - $cy, 0, $cy - $y2)}]
            if {$dx * $dx + $dy * $dy <= $reach * $reach} {
                lappend relevant $center
            }
        }
        foreach point [candidate_points $piece $relevant] {
            lassign $point px py
            set nearest Inf
            foreach center $relevant {
                lassign $center cx cy
                set squared [expr {($px - $cx) * ($px - $cx) + ($py - $cy) * ($py - $cy)}]
                if {$squared < $nearest} {
                    set nearest $squared
                }
            }
            if {$nearest > $limit} {
                lappend outside $point
            }
        }
    }
    if {![llength $outside]} {
        return {}
    }

    set best {}
    foreach point $outside {
        lassign $point px py
        set distance [point_distance $px $py $ties]
        if {$best eq {} || $distance > [lindex $best 2]} {
            set best [list $px $py $distance]
        }
    }
    return $best
}

# Shapes of N+ diffusion in the p-well that reach beyond a substrate tie,
# each a dict of box, point and distance in nm. The layers are derived as
# in the SG13G2 Layout Rules, section 4.2: nSD is NOT (pSD OR nSD:block)
# OR nSD:drawing, PWell is NOT (NWell OR PWell:block), and a substrate tie
# is Activ AND pSD in PWell. PWell:drawing, which the rules reserve for
# internal use, is left out because Magic does not read it.
proc rules::latchup {layers} {
    variable layer_numbers
    foreach {name number} $layer_numbers {
        set $name {}
        if {[dict exists $layers $number]} {
            set $name [dict get $layers $number]
        }
    }
    set nplus [boolean or [boolean not $activ [concat $psd $nsd_block]] [boolean and $activ $nsd]]
    set pplus [boolean and $activ $psd]
    set no_pwell [concat $nwell $pwell_block]
    set targets [boolean not $nplus $no_pwell]
    set ties [boolean not $pplus $no_pwell]

    set result {}
    foreach shape [components $targets] {
        set far [beyond_reach $shape $ties]
        if {$far ne {}} {
            lassign $far x y distance
            lappend result [dict create box [bounds $shape] point [list $x $y] distance $distance]
        }
    }
    return [lsort -command compare_box -index 1 $result]
}

proc rules::compare_box {a b} {
    foreach p $a q $b {
        if {$p != $q} {
            return [expr {$p < $q ? -1 : 1}]
        }
    }
    return 0
}

# layers from the kit's Magic output style

proc rules::kit_file {name} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
        set root $::env(PDK_ROOT)
    }
    set path [file join $root ihp-sg13g2 libs.tech magic $name]
    if {![file readable $path]} {
        error "cannot read the kit's $name at $path"
    }
    return $path
}

# CIF layer name to GDS layer/datatype in the gdsii output style; a layer
# that is written to CIF only maps to {}.
proc rules::layer_map {{path {}}} {
    if {$path eq {}} {
        set path [kit_file ihp-sg13g2-cifout.tech]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set map [dict create]
    set in_style 0
    set current {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        switch -- [lindex $words 0] {
            style {
                if {$in_style} {
                    break
                }
                set in_style [expr {[lindex $words 1] eq "gdsii"}]
            }
            end {
                if {$in_style} {
                    break
                }
            }
            layer {
                if {$in_style} {
                    set current [lindex $words 1]
                    if {![dict exists $map $current]} {
                        dict set map $current {}
                    }
                }
            }
            templayer {
                set current {}
            }
            calma {
                if {$in_style && $current ne {}} {
                    set number [lindex $words 1]/[lindex $words 2]
                    set known [dict get $map $current]
                    if {$known ne {} && $known ne $number} {
                        error "CIF layer $current is written as both $known and $number in $path"
                    }
                    dict set map $current $number
                }
            }
        }
    }
    if {![dict size $map]} {
        error "no gdsii output style in $path"
    }
    return $map
}

# flat CIF

proc rules::to_nm {value scale what} {
    lassign $scale numerator denominator
    set scaled [expr {$value * 10 * $numerator}]
    if {$scaled % $denominator} {
        error "$what is off the 1 nm grid"
    }
    return [expr {$scaled / $denominator}]
}

# Rectangles of flat CIF in nm, as a dict from GDS layer/datatype to
# rectangles. Anything but boxes, rectangular polygons, labels and calls
# without transformation fails.
proc rules::read_cif {text {map {}}} {
    if {$map eq {}} {
        set map [layer_map]
    }
    while {[regsub -all {\([^()]*\)} $text { } text]} {}
    if {[string first ( $text] >= 0 || [string first ) $text] >= 0} {
        error "CIF has an unbalanced comment"
    }
    set commands [split $text \;]
    if {![regexp {^E(nd)?$} [string trim [lindex $commands end]]]} {
        error "CIF does not end with End"
    }

    set symbols [dict create]
    set symbol {}
    set calls {}
    set top_shapes {}
    set shapes {}
    set layer {}
    set named 0
    set scale {1 1}
    foreach command [lrange $commands 0 end-1] {
        set words [regexp -all -inline {\S+} $command]
        if {![llength $words]} {
            continue
        }
        set where "CIF command [list [string trim $command]]"
        if {[lindex $words 0] ni {9 94 95 L C}} {
            foreach word [lrange $words 1 end] {
                if {![string is integer -strict $word]} {
                    error "$where has [list $word] where a whole number belongs"
                }
            }
        }
        switch -- [lindex $words 0] {
            DS {
                if {$symbol ne {}} {
                    error "$where opens a symbol inside symbol $symbol"
                }
                if {[llength $words] == 2} {
                    set scale {1 1}
                } elseif {[llength $words] == 4 && [lindex $words 2] > 0 && [lindex $words 3] > 0} {
                    set scale [lrange $words 2 3]
                } else {
                    error "$where is no symbol definition"
                }
                set symbol [lindex $words 1]
                lappend top_shapes {*}$shapes
                set shapes {}
                set named 0
            }
            DF {
                if {$symbol eq {}} {
                    error "$where closes no symbol"
                }
                dict set symbols $symbol $shapes
                set symbol {}
                set shapes {}
                set scale {1 1}
                set named 0
            }
            L {
                if {[llength $words] != 2 || ![dict exists $map [lindex $words 1]]} {
                    error "$where names no layer of the kit's gdsii output style"
                }
                set layer [dict get $map [lindex $words 1]]
                set named 1
            }
            B - P {
                if {!$named} {
                    error "$where comes before any layer"
                }
                if {[lindex $words 0] eq "B"} {
                    set rectangle [box_rectangle [lrange $words 1 end] $scale $where]
                } else {
                    set rectangle [polygon_rectangle [lrange $words 1 end] $scale $where]
                }
                if {$layer ne {}} {
                    lappend shapes [list $layer $rectangle]
                }
            }
            C {
                if {$symbol ne {}} {
                    error "$where calls a symbol inside symbol $symbol; the CIF must be flat"
                }
                if {[llength $words] != 2} {
                    error "$where transforms its symbol; the CIF must be flat"
                }
                if {![string is integer -strict [lindex $words 1]]} {
                    error "$where calls no symbol number"
                }
                lappend calls [lindex $words 1]
            }
            9 - 94 - 95 {
            }
            default {
                error "$where is not understood"
            }
        }
    }
    if {$symbol ne {}} {
        error "CIF symbol $symbol is never closed"
    }
    lappend top_shapes {*}$shapes

    set all $top_shapes
    foreach call $calls {
        if {![dict exists $symbols $call]} {
            error "CIF calls symbol $call, which is not defined"
        }
        lappend all {*}[dict get $symbols $call]
    }
    if {![llength $all]} {
        error "CIF holds no shapes on a GDS layer"
    }
    set layers [dict create]
    foreach shape $all {
        dict lappend layers [lindex $shape 0] [lindex $shape 1]
    }
    return $layers
}

# A CIF box is length along x, width along y and centre.
proc rules::box_rectangle {numbers scale where} {
    if {[llength $numbers] != 4} {
        error "$where is no box of length, width and centre"
    }
    lassign $numbers length width x y
    if {$length <= 0 || $width <= 0} {
        error "$where has no area"
    }
    set halves [list [lindex $scale 0] [expr {2 * [lindex $scale 1]}]]
    return [list \
        [to_nm [expr {2 * $x - $length}] $halves $where] \
        [to_nm [expr {2 * $y - $width}] $halves $where] \
        [to_nm [expr {2 * $x + $length}] $halves $where] \
        [to_nm [expr {2 * $y + $width}] $halves $where]]
}

proc rules::polygon_rectangle {numbers scale where} {
    if {[llength $numbers] == 10 && [lrange $numbers 0 1] == [lrange $numbers 8 9]} {
        set numbers [lrange $numbers 0 7]
    }
    if {[llength $numbers] != 8} {
        error "$where is no rectangle"
    }
    set closed [concat $numbers [lrange $numbers 0 1]]
    for {set i 0} {$i < 8} {incr i 2} {
        lassign [lrange $closed $i [expr {$i + 3}]] ax ay bx by
        if {($ax == $bx) == ($ay == $by)} {
            error "$where is no rectangle"
        }
    }
    set xs [lsort -integer -unique [lmap {x y} $numbers {set x}]]
    set ys [lsort -integer -unique [lmap {x y} $numbers {set y}]]
    if {[llength $xs] != 2 || [llength $ys] != 2} {
        error "$where is no rectangle"
    }
    return [list [to_nm [lindex $xs 0] $scale $where] [to_nm [lindex $ys 0] $scale $where] \
        [to_nm [lindex $xs 1] $scale $where] [to_nm [lindex $ys 1] $scale $where]]
}

# flattening through Magic

# Magic reads the GDS and writes its top cell as flat CIF in the kit's
# gdsii output style. Returns the cell's name and the CIF text.
proc rules::flatten {gds {top {}}} {
    if {![file isfile $gds] || ![file readable $gds]} {
        error "cannot read layout $gds"
    }
    set magic [auto_execok magic]
    if {$magic eq {}} {
        error "magic is not installed"
    }
    set rcfile [kit_file ihp-sg13g2.magicrc]

    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base rules-[pid]-[clock microseconds]]
    file mkdir $folder
    try {
        set script [file join $folder flatten.tcl]
        set output [file join $folder flat]
        set channel [open $script w]
        puts $channel [string map [list @GDS@ [list [file normalize $gds]] @TOP@ [list $top] @OUTPUT@ [list $output]] {
            if {[catch {
                gds read @GDS@
                set top @TOP@
                set cells [lsearch -all -inline -not -exact [cellname list top] (UNNAMED)]
                if {$top eq {}} {
                    if {[llength $cells] != 1} {
                        error "the layout has [llength $cells] top cells ([join $cells {, }]), so one must be named"
                    }
                    set top [lindex $cells 0]
                } elseif {[lsearch -exact [cellname list allcells] $top] < 0} {
                    error "the layout has no cell $top"
                }
                load $top
                cif ostyle gdsii
                cif flat @OUTPUT@
                puts "rules-top: $top"
            } message]} {
                puts "rules-error: $message"
            }
            quit -noprompt
        }]
        close $channel

        set command [list {*}$magic -dnull -noconsole -rcfile $rcfile $script]
        if {![info exists ::env(HOME)]} {
            # Magic crashes when HOME is unset, so the run folder stands in.
            set command [list env HOME=$folder {*}$command]
        }

        # Standard input is closed so that Magic can never wait for a
        # command once the script is done.
        if {[catch {exec {*}$command < /dev/null 2>@1} log]} {
            error "magic failed: [string trim $log]"
        }
        set problems [regexp -all -inline -line {^.*(?:Error|Cannot open).*$} $log]
        if {[llength $problems]} {
            error "magic could not read all of $gds:\n[join $problems \n]"
        }
        if {[regexp -line {^rules-error: (.*)$} $log - message]} {
            error "magic could not flatten $gds: $message"
        }
        if {![regexp -line {^rules-top: (.*)$} $log - cell] || ![file readable $output.cif]} {
            error "magic wrote no flat CIF for $gds:\n[string trim $log]"
        }
        set channel [open $output.cif r]
        set text [read $channel]
        close $channel
    } finally {
        file delete -force $folder
    }
    return [list $cell $text]
}

# checks and report

# Violations by rule, in the order printed.
proc rules::check {layers} {
    variable metal_rules
    set results [list LU.b [latchup $layers]]
    set metals [dict create]
    foreach {rule number width run space} $metal_rules {
        if {![dict exists $metals $number]} {
            set rectangles {}
            if {[dict exists $layers $number]} {
                set rectangles [dict get $layers $number]
            }
            dict set metals $number [metal_layer $rectangles]
        }
        lappend results $rule [wide_space_layer [dict get $metals $number] $width $run $space]
    }
    return $results
}

proc rules::um {values} {
    return [join [lmap value $values {format %.3f [expr {$value / 1000.0}]}]]
}

proc rules::report {results} {
    set lines {}
    foreach {rule found} $results {
        lappend lines "$rule [llength $found]"
        foreach item $found {
            if {$rule eq "LU.b"} {
                set distance [dict get $item distance]
                set where "N+ shape [um [dict get $item box]]: point [um [dict get $item point]]"
                if {$distance == Inf} {
                    lappend lines "  $where has no substrate tie in the layout"
                } else {
                    lappend lines "  $where lies [um $distance] um from the nearest substrate tie"
                }
            } else {
                lassign $item gap run box
                lappend lines "  space [um $gap] um over a run of [um $run] um at [um $box]"
            }
        }
    }
    return [join $lines \n]
}

proc rules::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh layout/rules.tcl LAYOUT.gds \[TOPCELL\]"
        return 2
    }
    lassign $arguments gds top
    if {[catch {
        set map [layer_map]
        lassign [flatten $gds $top] cell text
        set layers [read_cif $text $map]
        set results [check $layers]
    } message]} {
        puts stderr "rules: $message"
        return 2
    }
    set count 0
    dict for {number rectangles} $layers {
        incr count [llength $rectangles]
    }
    puts "layout $gds, cell $cell, $count rectangles"
    puts [report $results]
    set violations 0
    foreach {rule found} $results {
        incr violations [llength $found]
    }
    return [expr {$violations > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [rules::main $::argv]
}
