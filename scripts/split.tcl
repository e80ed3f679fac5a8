namespace eval split {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# The subcircuit NAME of a netlist, written again as NEW with every MOS gate
# on NET moved to a new last port GATES, so that a loop through NET can be
# broken between what drives the net and the gates it drives. Everything
# else on NET, wiring capacitance included, stays on NET.
proc split::gates {text name net new gates} {
    variable mos_models
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing to continue: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set body {}
    set inside 0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                set found 1
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                set parameters [lsearch -all -inline [lrange $words 2 end] *=*]
                if {[lsearch -exact -nocase $ports $net] < 0} {
                    error "$net is no port of $name"
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        lappend body $words
    }
    if {!$found} {
        error "no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }

    set moved 0
    set result [list [join [concat .subckt $new $ports $gates $parameters]]]
    foreach words $body {
        if {[lsearch -exact -nocase [concat $ports [lrange $words 1 end]] $gates] >= 0} {
            error "$gates is already a net of $name"
        }
        set letter [string tolower [string index [lindex $words 0] 0]]
        if {$letter in {x m} && [llength $words] >= 6
                && [string tolower [lindex $words 5]] in $mos_models
                && [string equal -nocase [lindex $words 2] $net]} {
            lset words 2 $gates
            incr moved
        }
        lappend result [join $words]
    }
    if {$moved == 0} {
        error "no MOS gate on $net in $name"
    }
    lappend result ".ends"
    return [join $result \n]\n
}
