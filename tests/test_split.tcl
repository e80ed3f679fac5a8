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
    same [lindex [split $result \n] 0] ".subckt core_split VDD VSS OUTP OUTN VCMFB PH1 gates"
    same [device $result X0] "X0 foldp gates VSS VSS sg13_lv_nmos w=5u l=2u"
    same [device $result X1] "X1 VSS gates foldn VSS sg13_lv_nmos w=5u l=2u"
    same [device $result X4] "X4 outp2 gates VDD VDD sg13_lv_pmos w=1u l=1u"
}

test split_keeps_drivers {
    set result [split::gates $core core VCMFB core_split gates]
    same [device $result X2] "X2 OUTP PH1 VCMFB VSS sg13_lv_nmos w=0.5u l=0.13u"
    same [device $result X3] "X3 OUTP VCMFB cap_cmim w=8u l=8u"
    same [device $result Cw1] "Cw1 VCMFB VSS 1.5e-15"
    same [lindex [split [string trim $result] \n] end] ".ends"
}

test split_one_subcircuit_only {
    set result [split::gates $core other VCMFB other_split gates]
    same [device $result X0] "X0 A gates A A sg13_lv_nmos w=1u l=1u"
    same [llength [regexp -all -inline -line {^\.subckt} $result]] 1
}

test split_bad_inputs {
    fails {split::gates $core missing VCMFB x gates} "*no subcircuit missing*"
    fails {split::gates $core core VBN x gates} "*VBN is no port*"
    fails {split::gates $core core OUTN x gates} "*no MOS gate on OUTN*"
    fails {split::gates $core core VCMFB x foldp} "*foldp is already a net*"
    fails {split::gates "+ w=1u\n$core" core VCMFB x gates} "*nothing to continue*"
    fails {split::gates ".subckt core A VCMFB\nX0 A VCMFB A A sg13_lv_nmos" core VCMFB x gates} "*no .ends*"
}
