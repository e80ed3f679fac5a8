source [file join $root layout rules.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules_test_[pid]]
file mkdir $scratch

proc case {name} {
    global cases
    set channel [open [file join $cases rules_$name.cif] r]
    set text [read $channel]
    close $channel
    return [rules::read_cif $text]
}

proc transformed {layers how} {
    dict map {number rectangles} $layers {
        lmap rectangle $rectangles {
            lassign $rectangle x1 y1 x2 y2
            switch -- $how {
                mirror_x {list [expr {-$x2}] $y1 [expr {-$x1}] $y2}
                mirror_y {list $x1 [expr {-$y2}] $x2 [expr {-$y1}]}
                transpose {list $y1 $x1 $y2 $x2}
            }
        }
    }
}

# rules with at least one violation, and their counts
proc counts {results} {
    set result {}
    foreach {rule found} $results {
        if {[llength $found]} {
            lappend result $rule [llength $found]
        }
    }
    return $result
}

proc distances {found} {
    return [lmap item $found {format %.3f [dict get $item distance]}]
}

proc gaps_and_runs {found} {
    return [lsort [lmap item $found {lrange $item 0 1}]]
}

proc run_rules {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root layout rules.tcl] {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "rules.tcl did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

proc magic_run {script} {
    global scratch
    set path [file join $scratch run.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set rcfile [rules::kit_file ihp-sg13g2.magicrc]
    exec magic -dnull -noconsole -rcfile $rcfile $path < /dev/null 2>@1
}

# layers from the kit
test layer_map_numbers {
    set map [rules::layer_map]
    foreach {name number} {DIFF 1/0 NSD 7/0 NSDBLOCK 7/21 PSD 14/0 NWELL 31/0 PWELLBLK 46/21
            MET1 8/0 MET2 10/0 MET3 30/0 MET4 50/0 MET5 67/0 MET6 126/0 MET7 134/0} {
        same [dict get $map $name] $number
    }
}

test layer_map_missing_file {
    fails {rules::layer_map [file join $cases rules_nothing.tech]} "*no such file*"
}

# CIF as Magic writes it
test read_cif_boxes {
    set text "( @@style : gdsii );\nDS 1 1 20;\n9 __CIF2__;\nL MET1;\n    B 20000 2000 10000 1000;\nL PSD;\n    B 4120 4120 12000 2000;\nDF;\nC 1;\nEnd\n"
    set layers [rules::read_cif $text]
    same [dict get $layers 8/0] {{0 0 10000 1000}}
    same [dict get $layers 14/0] {{4970 -30 7030 2030}}
    same [lsort [dict keys $layers]] {14/0 8/0}
}

test read_cif_polygons {
    set layers [rules::read_cif "DS 1 1 10;\nL MET2;\nP 0 0 300 0 300 500 0 500 0 0;\nP 10 20 10 40 30 40 30 20;\nDF;\nC 1;\nEnd"]
    same [dict get $layers 10/0] {{0 0 300 500} {10 20 30 40}}
}

test read_cif_skips_layers_without_number {
    # contlarge is a CIF layer of the output style that never reaches GDS
    set layers [rules::read_cif "DS 1 1 10;\nL contlarge;\nP 0 0 300 0 300 500 0 500;\nL MET1;\nB 100 100 50 50;\nDF;\nC 1;\nEnd"]
    same [dict keys $layers] 8/0
}

test read_cif_top_level_shapes {
    set layers [rules::read_cif "L MET1;\nB 100 200 50 100;\nEnd"]
    same [dict get $layers 8/0] {{0 0 1000 2000}}
}

test read_cif_garbled {
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 100 100 50 50;\nDF;\nC 1;\n"} "*does not end with End*"
    fails {rules::read_cif "DS 1 1 10;\nL METAL1;\nB 100 100 50 50;\nDF;\nC 1;\nEnd"} "*names no layer*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nW 10 0 0 100 0;\nDF;\nC 1;\nEnd"} "*not understood*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 100 1e2 50 50;\nDF;\nC 1;\nEnd"} "*whole number*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 100 100 50;\nDF;\nC 1;\nEnd"} "*no box*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 0 100 50 50;\nDF;\nC 1;\nEnd"} "*no area*"
    fails {rules::read_cif "DS 1 1 10;\nB 100 100 50 50;\nDF;\nC 1;\nEnd"} "*before any layer*"
    fails {rules::read_cif "DS 1 1 20;\nL MET1;\nB 1 1 0 0;\nDF;\nC 1;\nEnd"} "*off the 1 nm grid*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nP 0 0 200 0 200 100 100 100 100 200 0 200;\nDF;\nC 1;\nEnd"} "*no rectangle*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nP 0 0 100 100 200 0 100 -100;\nDF;\nC 1;\nEnd"} "*no rectangle*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 100 100 50 50;\nDF;\nC 1 T 10 0;\nEnd"} "*must be flat*"
    fails {rules::read_cif "DS 2;\nL MET1;\nB 100 100 50 50;\nDF;\nDS 1;\nC 2;\nDF;\nC 1;\nEnd"} "*must be flat*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 100 100 50 50;\nC 1;\nEnd"} "*inside symbol*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 100 100 50 50;\nEnd"} "*never closed*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 100 100 50 50;\nDF;\nC 3;\nEnd"} "*not defined*"
    fails {rules::read_cif "DS 1 1 10;\nL MET1;\nB 100 100 50 50;\nDF;\nEnd"} "*no shapes*"
    fails {rules::read_cif "(comment;\nEnd"} "*unbalanced comment*"
    fails {rules::read_cif ""} "*does not end with End*"
}

# LU.b
test latchup_strip_far_end {
    set found [dict get [rules::check [case latchup_strip]] LU.b]
    same [llength $found] 1
    same [dict get [lindex $found 0] box] {10000 500 40000 2500}
    same [dict get [lindex $found 0] point] {40000 2500}
    near [dict get [lindex $found 0] distance] [expr {hypot(38000, 500)}] 1e-6
}

test latchup_strip_every_orientation {
    # the tie on the other side, below, or along y
    set layers [case latchup_strip]
    foreach how {mirror_x mirror_y transpose} point {{-40000 2500} {40000 -2500} {2500 40000}} {
        set found [rules::latchup [transformed $layers $how]]
        same [llength $found] 1
        same [dict get [lindex $found 0] point] $point
        near [dict get [lindex $found 0] distance] [expr {hypot(38000, 500)}] 1e-6
    }
}

test latchup_between_two_ties {
    # the strip's corners beyond reach along y lie exactly 20 um from a
    # tie, its middle 50 um
    set found [rules::latchup [case latchup_between]]
    same [llength $found] 1
    same [dict get [lindex $found 0] box] {4000 10000 6000 94000}
    lassign [dict get [lindex $found 0] point] x y
    near $x 5000 1e-6
    near $y 52000 1e-6
    near [dict get [lindex $found 0] distance] 50000 1e-6
}

test latchup_reach_threshold {
    # along x 20.000 passes and 20.005 fails; diagonally 12 by 16 um
    # passes and 12 by 16.005 um fails
    set found [rules::latchup [case latchup_reach]]
    same [lmap item $found {dict get $item box}] {{10000 100500 22005 101500} {13000 317000 14000 318005}}
    near [dict get [lindex $found 0] distance] 20005 1e-6
    near [dict get [lindex $found 1] distance] [expr {hypot(12000, 16005)}] 1e-6
    same [dict get [lindex $found 1] point] {14000 318005}
}

test latchup_reach_every_orientation {
    set layers [case latchup_reach]
    foreach how {mirror_x mirror_y transpose} {
        same [distances [rules::latchup [transformed $layers $how]]] {20005.000 20004.000}
    }
}

test latchup_between_corners {
    # The farthest points lie on the bisector of two tie corners and at the
    # circumcentre of three, where no corner of the N+ shape is.
    set found [rules::latchup [case latchup_voronoi]]
    same [llength $found] 2
    lassign [dict get [lindex $found 0] point] x y
    near $x 15000 1e-6
    near $y 113300 1e-6
    near [dict get [lindex $found 0] distance] [expr {hypot(15000, 13300)}] 1e-6
    lassign [dict get [lindex $found 1] point] x y
    near $x 16500 1e-6
    near $y [expr {300000 + (11000 * 11000 + 30800 * 30800 - 2 * 16500 * 11000) / (2 * 30800.0)}] 1e-6
    near [dict get [lindex $found 1] distance] [expr {hypot(16500, $y - 300000)}] 1e-6
    near [dict get [lindex $found 1] distance] 20095.862 1e-3
}

test latchup_between_corners_every_orientation {
    set layers [case latchup_voronoi]
    foreach how {mirror_x mirror_y transpose} {
        same [distances [rules::latchup [transformed $layers $how]]] {20047.194 20095.862}
    }
}

test latchup_wells_and_blocks {
    # N+ in an n-well, under PWell:block or under nSD:block is no target;
    # P+ in an n-well or under PWell:block is no tie; drawn nSD makes N+
    set found [rules::latchup [case latchup_wells]]
    same [lmap item $found {dict get $item box}] \
        {{15000 102000 20000 108000} {15000 202000 20000 208000} {102000 102000 108000 108000}}
    near [dict get [lindex $found 0] distance] [expr {hypot(18000, 106000)}] 1e-6
    near [dict get [lindex $found 1] distance] [expr {hypot(18000, 206000)}] 1e-6
    # the nearest tie of the last is the one beside the n-well
    near [dict get [lindex $found 2] distance] [expr {hypot(28000, 100000)}] 1e-6
}

test latchup_no_tie {
    set found [rules::latchup [dict create 1/0 {{0 0 1000 1000} {500 1000 1500 2000}}]]
    same [llength $found] 1
    same [dict get [lindex $found 0] box] {0 0 1500 2000}
    same [dict get [lindex $found 0] distance] Inf
    if {![string match "*has no substrate tie*" [rules::report [list LU.b $found]]]} {
        error "the report does not say that there is no tie"
    }
}

test latchup_corner_touch_is_two_shapes {
    set found [rules::latchup [dict create 1/0 {{0 0 1000 1000} {1000 1000 2000 2000}}]]
    same [llength $found] 2
}

# wide-metal spacing
set metal1_expected {
    {210 5000 {0 305 5000 515}}
    {210 5000 {0 100400 5000 100610}}
    {210 1200 {0 120305 1200 120515}}
    {210 5000 {0 160400 5000 160610}}
    {210 5000 {0 180350 5000 180560}}
    {210 5000 {0 220400 5000 220610}}
    {210 10000 {0 260400 10000 260610}}
    {210 4000 {0 280400 4000 280610}}
    {210 1500 {1000 240200 2500 240410}}
    {210 1005 {2000 80305 3005 80515}}
    {210 2500 {5000 240200 7500 240410}}
    {200 5000 {5000 280400 10000 280600}}
}

test metal1_spacing {
    set results [rules::check [case metal1]]
    same [counts $results] {M1.e 12}
    same [dict get $results M1.e] [list {*}$metal1_expected]
}

test metal1_spacing_every_orientation {
    set layers [case metal1]
    set expected [gaps_and_runs $metal1_expected]
    foreach how {mirror_x mirror_y transpose} {
        set results [rules::check [transformed $layers $how]]
        same [counts $results] {M1.e 12}
        same [gaps_and_runs [dict get $results M1.e]] $expected
    }
}

test metal1_found_from_both_sides_once {
    # both lines are wide, in either order
    set pair {{0 0 5000 400} {0 610 5000 1010}}
    same [rules::wide_space $pair 300 1000 220] {{210 5000 {0 400 5000 610}}}
    same [rules::wide_space [lreverse $pair] 300 1000 220] {{210 5000 {0 400 5000 610}}}
    set partly {{0 0 5000 400} {0 610 5000 810} {2000 810 3500 1010}}
    same [rules::wide_space $partly 300 1000 220] {{210 5000 {0 400 5000 610}}}
    same [rules::wide_space [lreverse $partly] 300 1000 220] {{210 5000 {0 400 5000 610}}}
}

test metal_upper_spacing {
    set results [rules::check [case metal_upper]]
    same [counts $results] {M2.e 1 M3.e 1 M4.e 1 M5.e 1}
    same [dict get $results M2.e] {{230 5000 {0 395 5000 625}}}
    same [dict get $results M3.e] {{230 3000 {0 100395 3000 100625}}}
    same [dict get $results M4.e] {{230 4000 {0 200395 4000 200625}}}
    same [dict get $results M5.e] {{230 6000 {0 300395 6000 300625}}}
}

test metal_wide_spacing {
    set results [rules::check [case metal_wide]]
    same [counts $results] {M1.f 2 M3.f 1}
    same [dict get $results M1.f] {{590 20000 {0 10005 20000 10595}} {590 10005 {5000 100005 15005 100595}}}
    same [dict get $results M3.f] {{590 20000 {0 10005 20000 10595}}}
}

test topmetal2_spacing {
    set results [rules::check [case topmetal2]]
    same [counts $results] {TM2.bR 2}
    same [dict get $results TM2.bR] {{4995 60000 {0 5005 60000 10000}} {4995 50005 {5000 405005 55005 410000}}}
    foreach how {mirror_x transpose} {
        same [gaps_and_runs [dict get [rules::check [transformed [case topmetal2] $how]] TM2.bR]] \
            {{4995 50005} {4995 60000}}
    }
}

test wide_parts_threshold {
    same [rules::wide_parts {{0 0 5000 300}} 150] {}
    same [rules::wide_parts {{0 0 5000 305}} 150] {{0 0 5000 305}}
    same [rules::wide_parts {{0 0 5000 200} {0 200 5000 400}} 150] {{0 0 5000 400}}
}

test report_lines {
    set lines [split [rules::report [rules::check [case metal_upper]]] \n]
    same [lindex $lines 0] "LU.b 0"
    same [lrange $lines 1 3] {{M1.e 0} {M1.f 0} {M2.e 1}}
    same [lindex $lines 4] "  space 0.230 um over a run of 5.000 um at 0.000 0.395 5.000 0.625"
    same [lindex $lines end] "TM2.bR 0"
    same [llength $lines] 16
}

# through Magic, with an empty home
set home [file join $scratch home]
file mkdir $home
set saved_home [expr {[info exists env(HOME)] ? $env(HOME) : {}}]
set env(HOME) $home
set drawn [catch {magic_run "set folder [list $scratch]\nsource [list [file join $cases rules_magic.tcl]]"} magic_log]

test magic_draw {
    if {$drawn} {
        error "magic failed: $magic_log"
    }
    foreach cell {rules_fail rules_pass} {
        if {![file exists [file join $scratch $cell.gds]]} {
            error "magic wrote no $cell.gds"
        }
    }
}

test magic_layout_fails {
    lassign [run_rules [file join $scratch rules_fail.gds]] code output
    same $code 1
    set lines [split $output \n]
    same [lindex $lines 0] "layout [file join $scratch rules_fail.gds], cell rules_fail, 8 rectangles"
    same [lindex $lines 1] "LU.b 1"
    if {![regexp {^  N\+ shape 0\.000 20\.000 10\.000 22\.000: point 0\.000 2[02]\.000 lies 25\.000 um} [lindex $lines 2]]} {
        error "unexpected LU.b line [list [lindex $lines 2]]"
    }
    same [lrange $lines 3 5] {{M1.e 0} {M1.f 0} {M2.e 1}}
    same [lindex $lines 6] "  space 0.230 um over a run of 5.000 um at 0.000 0.500 5.000 0.730"
}

test magic_layout_passes {
    lassign [run_rules [file join $scratch rules_pass.gds] rules_pass] code output
    same $code 0
    set lines [lrange [split $output \n] 1 end]
    same [llength $lines] 12
    foreach line $lines {
        if {[lindex $line 1] != 0} {
            error "unexpected line [list $line]"
        }
    }
}

test magic_unset_home {
    # Magic itself crashes without HOME
    unset env(HOME)
    try {
        set result [run_rules [file join $scratch rules_pass.gds]]
    } finally {
        set env(HOME) $home
    }
    same [lindex $result 0] 0
}

test magic_garbled_layout {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "HEADER 600 not a stream file"
    close $channel
    lassign [run_rules $path] code output
    same $code 2
    if {![string match "*could not read*" $output]} {
        error "unexpected output [list $output]"
    }
}

test magic_truncated_layout {
    set path [file join $scratch truncated.gds]
    set channel [open [file join $scratch rules_fail.gds] r]
    fconfigure $channel -translation binary
    set bytes [read $channel 300]
    close $channel
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $bytes
    close $channel
    lassign [run_rules $path] code output
    same $code 2
}

test magic_missing_layout {
    lassign [run_rules [file join $scratch nothing.gds]] code output
    same $code 2
    if {![string match "*cannot read layout*" $output]} {
        error "unexpected output [list $output]"
    }
}

test magic_missing_cell {
    lassign [run_rules [file join $scratch rules_fail.gds] no_such_cell] code output
    same $code 2
    if {![string match "*no cell no_such_cell*" $output]} {
        error "unexpected output [list $output]"
    }
}

test usage {
    lassign [run_rules] code output
    same $code 2
    lassign [run_rules a.gds top extra] code output
    same $code 2
}

if {$saved_home eq {}} {
    unset env(HOME)
} else {
    set env(HOME) $saved_home
}
file delete -force $scratch
