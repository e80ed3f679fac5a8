source [file join $root scripts dtmos.tcl]
source [file join $root scripts measure.tcl]

set two_levels [read_case dtmos_two_levels.spice]

proc by_path {found} {
    set result [dict create]
    foreach device $found {
        dict set result [dict get $device path] $device
    }
    return $result
}

test find_two_levels {
    set found [by_path [dtmos::find $two_levels xdut top]]
    same [lsort [dict keys $found]] {xdut.xcore.xcasp.xm2 xdut.xcore.xleft.xm1 xdut.xcore.xright.xm1 xdut.xdiode}
}

test find_nets_second_level {
    set device [dict get [by_path [dtmos::find $two_levels xdut top]] xdut.xcore.xleft.xm1]
    same [dict get $device drain] xdut.xcore.foldp
    same [dict get $device gate] inp
    same [dict get $device source] xdut.xcore.tail
    same [dict get $device bulk] inp
    set device [dict get [by_path [dtmos::find $two_levels xdut top]] xdut.xcore.xright.xm1]
    same [dict get $device gate] inn
    same [dict get $device drain] xdut.xcore.foldn
}

test find_tie_through_port {
    # gate and body are separate ports of cascode, joined on vbc above
    set device [dict get [by_path [dtmos::find $two_levels xdut top]] xdut.xcore.xcasp.xm2]
    same [dict get $device gate] vbc
    same [dict get $device bulk] vbc
    same [dict get $device source] xdut.xcore.foldp
    same [dict get $device drain] outp
}

test find_top_level_device {
    set device [dict get [by_path [dtmos::find $two_levels xdut top]] xdut.xdiode]
    same [dict get $device source] vdd
    same [dict get $device drain] vb
}

test find_leaves_plain_pmos {
    set paths [dict keys [by_path [dtmos::find $two_levels xdut top]]]
    foreach path {xdut.xcore.xsource.xm3 xdut.xcore.xcasn.xm2 xdut.xcore.xleft.xmn} {
        if {$path in $paths} {
            error "$path is not a DTMOS device"
        }
    }
}

test find_lower_level_as_top {
    set found [dtmos::find $two_levels x1 core {a b c d e f g h}]
    same [lsort [lmap device $found {dict get $device path}]] {x1.xcasp.xm2 x1.xleft.xm1 x1.xright.xm1}
    set device [dict get [by_path $found] x1.xleft.xm1]
    same [dict get $device gate] c
    same [dict get $device source] x1.tail
}

test find_missing_top {
    fails {dtmos::find $two_levels xdut sampler} "no subcircuit sampler*"
}

test find_undefined_subckt {
    set text "$two_levels\n.subckt broken A B\nx1 a b missing_cell\n.ends\n"
    fails {dtmos::find $text xdut broken} "*missing_cell*neither defined nor a kit device*"
    same [dtmos::missing $text] missing_cell
    same [dtmos::missing $two_levels] {}
}

test find_pin_count {
    set text "$two_levels\n.subckt short A B\nx1 a b half\n.ends\n"
    fails {dtmos::find $text xdut short} "*2 nets for 4 ports*"
    set text "$two_levels\n.subckt three A B\nxm a b a sg13_lv_pmos w=1u l=1u\n.ends\n"
    fails {dtmos::find $text xdut three} "*3 nets for 4 pins*"
    fails {dtmos::find $two_levels xdut top {a b}} "*8 ports and 2 nets*"
}

test find_self_call {
    set text ".subckt loop A\nx1 a loop\n.ends\n"
    fails {dtmos::find $text xdut loop} "*calls itself*"
}

test find_unclosed_subckt {
    fails {dtmos::find ".subckt open A\nxm a a a a sg13_lv_pmos\n" xdut open} "*no .ends*"
}

test extract_definitions {
    set text [dtmos::extract $two_levels {source cascode}]
    set parsed [dict get [dtmos::parse $text] subckts]
    same [lsort [dict keys $parsed]] {cascode source}
    same [dict get $parsed cascode ports] {d g s w}
    fails {dtmos::extract $two_levels {nothing}} "*no definition of nothing*"
}

test find_first_definition_wins {
    # as in ngspice, a second definition of a subcircuit is ignored
    set text "$two_levels\n.subckt source OUT VB VDD\nxm3 out vb vdd vb sg13_lv_pmos\n.ends\n"
    same [lsort [lmap device [dtmos::find $text xdut top] {dict get $device path}]] \
        {xdut.xcore.xcasp.xm2 xdut.xcore.xleft.xm1 xdut.xcore.xright.xm1 xdut.xdiode}
    same [dict get [dtmos::parse $text] redefined] source
}

set fingers [read_case dtmos_fingers.spice]

test devices_every_mos {
    set found [dtmos::devices $fingers x1 core]
    same [llength $found] 15
    same [dict get [lindex $found 10] model] sg13_lv_nmos
    same [dict get [lindex $found 10] drain] outp
    same [dict get [lindex $found 10] source] vss
}

test find_skips_shorted_dummies {
    set paths [lmap device [dtmos::find $fingers x1 core] {dict get $device path}]
    same $paths {x1.xm1 x1.xm2 x1.xm3 x1.xm4 x1.xm7 x1.xm8}
}

test groups_merge_fingers {
    # two inputs and two cascodes, whatever the finger count and orientation
    same [dtmos::groups [dtmos::find $fingers x1 core]] 4
    same [dtmos::groups [dtmos::find $two_levels xdut top]] 4
    same [dtmos::groups {}] 0
}

test groups_tell_devices_apart {
    set text [string map {"xm4 foldp inn tail inn" "xm4 foldp inn tail2 inn"} $fingers]
    same [dtmos::groups [dtmos::find $text x1 core]] 5
}

test clamps_by_connection {
    set clamps [dtmos::clamps [dtmos::devices $fingers x1 core] {outp outn} vss]
    set summary [lmap clamp $clamps {list [dict get $clamp path] [dict get $clamp role] [dict get $clamp output]}]
    same $summary {{x1.xm9 sensor outp} {x1.xm11 shunt outp} {x1.xm12 shunt outn} {x1.xm13 shunt outn}}
}

test clamps_sensor_needs_its_well_on_the_output {
    # xm10 has its well on sensen, not on its source, so it is no sensor
    set clamps [dtmos::clamps [dtmos::devices $fingers x1 core] {outn} vss]
    same [lmap clamp $clamps {dict get $clamp role}] {shunt shunt}
    same [dtmos::clamps [dtmos::devices $fingers x1 core] {} vss] {}
}

test largest_within_windows {
    set times {0 1 2 3 4 5 6}
    set values {0 5 1 2 9 3 0}
    near [dtmos::largest_within $times $values {{1.5 3.5}}] 5.5 1e-12
    near [dtmos::largest_within $times $values {{0.5 1.5} {5 6}}] 5 1e-12
    near [dtmos::largest_within $times $values {{5 6} {2 3}}] 3 1e-12
    near [dtmos::largest_within $times $values {{2 3} {5 6}}] 3 1e-12
    near [dtmos::largest_within $times $values {{2.5 4.5}}] 9 1e-12
}

test largest_within_bad_windows {
    fails {dtmos::largest_within {0 1 2} {0 1 2} {}} "*no window*"
    fails {dtmos::largest_within {0 1 2} {0 1 2} {{2 1}}} "*later end*"
    fails {dtmos::largest_within {0 1 2} {0 1 2} {{1 x}}} "*later end*"
    fails {dtmos::largest_within {0 1 2} {0 1 2} {{1 3}}}
}
