source [file join $root scripts dtmos.tcl]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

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
