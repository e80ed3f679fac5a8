source [file join [file dirname [file normalize [info script]]] dtmos.tcl]

namespace eval split {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# The subcircuit NAME of a netlist, written again as NEW with every MOS gate
# on NET moved to a new last port GATES, so that a loop through NET can be
# broken between what drives the net and the gates it drives. Everything
# else on NET, wiring capacitance included, stays on NET. The copy comes out
# in lower case, as the line reader gives it; ngspice does not mind.
proc split::gates {text name net new gates} {
    variable mos_models
    set name [string tolower $name]
    set net [string tolower $net]
    set gates [string tolower $gates]
    set new [string tolower $new]
    set body {}
    set inside 0
    set found 0
    foreach line [dtmos::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                set parameters [lsearch -all -inline [lrange $words 2 end] *=*]
                if {$net ni $ports} {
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
        if {$gates in $ports || $gates in [lrange $words 1 end]} {
            error "$gates is already a net of $name"
        }
        if {[string index [lindex $words 0] 0] in {x m} && [llength $words] >= 6
                && [lindex $words 5] in $mos_models && [lindex $words 2] eq $net} {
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
