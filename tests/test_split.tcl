source [file join $root scripts split.tcl]

set core [read_case split_core.spice]

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no line for $name"
}

test split_moves_gates {
    set result [split::gates $core core VCMFB core_split gates]
    same [lindex [split $result \n] 0] ".subckt core_split vdd vss outp outn vcmfb ph1 gates"
    same [device $result x0] "x0 foldp gates vss vss sg13_lv_nmos w=5u l=2u"
    same [device $result x1] "x1 vss gates foldn vss sg13_lv_nmos w=5u l=2u"
    same [device $result x4] "x4 outp2 gates vdd vdd sg13_lv_pmos w=1u l=1u"
}

test split_keeps_drivers {
    set result [split::gates $core core VCMFB core_split gates]
    same [device $result x2] "x2 outp ph1 vcmfb vss sg13_lv_nmos w=0.5u l=0.13u"
    same [device $result x3] "x3 outp vcmfb cap_cmim w=8u l=8u"
    same [device $result cw1] "cw1 vcmfb vss 1.5e-15"
    same [lindex [split [string trim $result] \n] end] ".ends"
}

test split_one_subcircuit_only {
    set result [split::gates $core other VCMFB other_split gates]
    same [device $result x0] "x0 a gates a a sg13_lv_nmos w=1u l=1u"
    same [llength [regexp -all -inline -line {^\.subckt} $result]] 1
}

test split_bad_inputs {
    fails {split::gates $core missing VCMFB x gates} "*no subcircuit missing*"
    fails {split::gates $core core VBN x gates} "*vbn is no port*"
    fails {split::gates $core core OUTN x gates} "*no MOS gate on outn*"
    fails {split::gates $core core VCMFB x foldp} "*foldp is already a net*"
    fails {split::gates "+ w=1u\n$core" core VCMFB x gates} "*nothing to continue*"
    fails {split::gates ".subckt core A VCMFB\nX0 A VCMFB A A sg13_lv_nmos" core VCMFB x gates} "*no .ends*"
}
