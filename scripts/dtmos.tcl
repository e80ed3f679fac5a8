namespace eval dtmos {
    namespace export find devices groups clamps parse missing extract

    # device subcircuits of the kit's ngspice models, with their pin counts
    variable kit_devices {
        sg13_lv_nmos 4 sg13_lv_pmos 4 sg13_hv_nmos 4 sg13_hv_pmos 4
        sg13_hv_svaricap 4 cap_cmim 2 cap_rfcmim 3 cparasitic 2 rparasitic 2
        rppd 3 rsil 3 rhigh 3 npn13g2 4 npn13g2l 4 npn13g2v 4 npn13g2_5t 5
        npn13g2l_5t 5 npn13g2v_5t 5 pnpmpa 3 dantenna 2 dpantenna 2
        schottky_nbl1 3 ntap1 2 ptap1 2 isolbox 3 ddnwpsub 2 dpwdnw 2
        nmoscl_2 2 nmoscl_4 2 diodevdd_2kv 3 diodevdd_4kv 3 diodevss_2kv 3
        diodevss_4kv 3 bondpad 1
    }
}

# logical lines

proc dtmos::lines {text} {
    set joined {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing to continue: $line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
    }
    return $joined
}

# Tokens are split at white space outside braces, quotes and parentheses,
# and "name = value" is joined into one token first.
proc dtmos::tokens {line} {
    regsub -all {\s*=\s*} $line = line
    set result {}
    set token ""
    set depth 0
    set quote ""
    foreach char [split $line ""] {
        if {$quote ne ""} {
            append token $char
            if {$char eq $quote} {
                set quote ""
            }
            continue
        }
        switch -- $char {
            "'" - "\"" {
                set quote $char
                append token $char
            }
            "\{" - "(" {
                incr depth
                append token $char
            }
            "\}" - ")" {
                incr depth -1
                append token $char
            }
            " " - "\t" - "\r" {
                if {$depth > 0} {
                    append token $char
                } elseif {$token ne ""} {
                    lappend result $token
                    set token ""
                }
            }
            default {
                append token $char
            }
        }
    }
    if {$token ne ""} {
        lappend result $token
    }
    return $result
}

proc dtmos::is_parameter {token} {
    return [expr {[string first = $token] >= 0 || $token eq "params:"}]
}

# the words before the first parameter
proc dtmos::nodes {words} {
    set nodes {}
    foreach word $words {
        if {[is_parameter $word]} {
            break
        }
        lappend nodes $word
    }
    return $nodes
}

# subcircuits as a dict: name -> {ports {...} instances {{name nets callee} ...}}
proc dtmos::parse {text} {
    set subckts [dict create]
    set globals {}
    set redefined {}
    set current ""
    set skipping 0
    set control 0
    foreach line [lines $text] {
        set words [tokens $line]
        set keyword [lindex $words 0]
        if {$control} {
            if {$keyword eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -- $keyword {
            .control {
                set control 1
            }
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $words 1] is defined inside $current, which is not supported"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "subcircuit without a name: $line"
                }
                # ngspice keeps the first of two definitions and warns
                set skipping [dict exists $subckts $current]
                if {$skipping} {
                    lappend redefined $current
                    continue
                }
                set ports [nodes [lrange $words 2 end]]
                dict set subckts $current [dict create ports $ports instances {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends without a subcircuit: $line"
                }
                set current ""
                set skipping 0
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            default {
                if {$current eq "" || $skipping || [string index $keyword 0] ne "x"} {
                    continue
                }
                set nets [nodes [lrange $words 1 end]]
                if {[llength $nets] < 2} {
                    error "instance $keyword in $current has no nets or no subcircuit: $line"
                }
                dict with subckts $current {
                    lappend instances [list $keyword [lrange $nets 0 end-1] [lindex $nets end]]
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return [dict create subckts $subckts globals $globals redefined $redefined]
}

# subcircuits that are called, but neither defined nor kit devices
proc dtmos::missing {text} {
    variable kit_devices
    set subckts [dict get [parse $text] subckts]
    set result {}
    dict for {name body} $subckts {
        foreach instance [dict get $body instances] {
            set callee [lindex $instance 2]
            if {![dict exists $subckts $callee] && ![dict exists $kit_devices $callee]
                    && $callee ni $result} {
                lappend result $callee
            }
        }
    }
    return $result
}

# the definitions of the named subcircuits, as written in the text
proc dtmos::extract {text names} {
    set names [string tolower $names]
    set result ""
    set keep 0
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $words -> name]} {
            set keep [expr {$name in $names}]
            set names [lsearch -all -inline -not -exact $names $name]
        }
        if {$keep} {
            append result $line \n
        }
        if {[regexp {^\.ends\M} $words]} {
            set keep 0
        }
    }
    if {[llength $names] > 0} {
        error "no definition of $names"
    }
    return $result
}

# every kit MOS device under the top instance, with its flattened nets
proc dtmos::devices {netlist_text top_instance top_subckt {top_nets {}}} {
    set parsed [parse $netlist_text]
    set subckts [dict get $parsed subckts]
    set top_subckt [string tolower $top_subckt]
    if {![dict exists $subckts $top_subckt]} {
        error "no subcircuit $top_subckt in the netlist"
    }
    set ports [dict get $subckts $top_subckt ports]
    if {[llength $top_nets] == 0} {
        set top_nets $ports
    }
    if {[llength $top_nets] != [llength $ports]} {
        error "$top_subckt has [llength $ports] ports and [llength $top_nets] nets are given"
    }
    set map [dict create]
    foreach port $ports net [string tolower $top_nets] {
        dict set map $port $net
    }
    set found {}
    walk $subckts [dict get $parsed globals] $top_subckt [string tolower $top_instance] $map {} found
    return $found
}

# PMOS whose gate and body share a net; a dummy with drain, gate and source
# on one net carries no current and is left out
proc dtmos::find {netlist_text top_instance top_subckt {top_nets {}}} {
    set result {}
    foreach device [devices $netlist_text $top_instance $top_subckt $top_nets] {
        dict with device {
            if {$model eq "sg13_lv_pmos" && $gate eq $bulk && !($drain eq $gate && $source eq $gate)} {
                lappend result [dict remove $device model]
            }
        }
    }
    return $result
}

# Fingers and parallel copies of one device share all their nets, so devices
# are counted by their nets, which makes a layout's count equal its schematic's.
proc dtmos::key {device} {
    dict with device {
        return [list $gate $bulk [lsort [list $drain $source]]]
    }
}

proc dtmos::groups {devices} {
    set keys {}
    foreach device $devices {
        set key [key $device]
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    return [llength $keys]
}

# Over-range clamp devices on the given outputs: plain PMOS sensors with
# source and body on an output, and NMOS shunts from an output to ground.
proc dtmos::clamps {devices outputs ground} {
    set result {}
    foreach device $devices {
        dict with device {
            if {$model eq "sg13_lv_pmos" && $gate ne $bulk} {
                foreach {near far} [list $source $drain $drain $source] {
                    if {$near in $outputs && $bulk eq $near} {
                        lappend result [dict create role sensor output $near path $path]
                        break
                    }
                }
            } elseif {$model eq "sg13_lv_nmos"} {
                foreach {near far} [list $drain $source $source $drain] {
                    if {$near in $outputs && $far eq $ground && $gate ne $ground} {
                        lappend result [dict create role shunt output $near path $path]
                        break
                    }
                }
            }
        }
    }
    return $result
}

proc dtmos::flat {net path map globals} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    if {$net in {0 gnd}} {
        return 0
    }
    if {$net in $globals} {
        return $net
    }
    return "$path.$net"
}

proc dtmos::walk {subckts globals name path map stack foundVar} {
    variable kit_devices
    upvar 1 $foundVar found
    if {$name in $stack} {
        error "subcircuit $name calls itself through [join $stack { > }]"
    }
    lappend stack $name
    foreach instance [dict get $subckts $name instances] {
        lassign $instance instance_name nets callee
        set flat_nets [lmap net $nets {flat $net $path $map $globals}]
        set instance_path "$path.$instance_name"
        if {[dict exists $subckts $callee]} {
            set ports [dict get $subckts $callee ports]
            if {[llength $ports] != [llength $nets]} {
                error "$instance_path calls $callee with [llength $nets] nets for [llength $ports] ports"
            }
            set child [dict create]
            foreach port $ports net $flat_nets {
                dict set child $port $net
            }
            walk $subckts $globals $callee $instance_path $child $stack found
        } elseif {[dict exists $kit_devices $callee]} {
            if {[dict get $kit_devices $callee] != [llength $nets]} {
                error "$instance_path calls $callee with [llength $nets] nets for [dict get $kit_devices $callee] pins"
            }
            if {$callee in {sg13_lv_pmos sg13_lv_nmos sg13_hv_pmos sg13_hv_nmos}} {
                lassign $flat_nets drain gate source bulk
                lappend found [dict create path $instance_path model $callee drain $drain \
                    gate $gate source $source bulk $bulk]
            }
        } else {
            error "$instance_path calls $callee, which is neither defined nor a kit device"
        }
    }
}

# largest value inside any of the windows {start end}, ends interpolated
proc dtmos::largest_within {times values windows} {
    if {[llength $windows] == 0} {
        error "no window given"
    }
    set largest {}
    foreach window $windows {
        lassign $window start end
        if {![string is double -strict $start] || ![string is double -strict $end] || $end <= $start} {
            error "window [list $window] is not a start and a later end"
        }
        set inside [measure::interpolate $times $values [list $start $end]]
        foreach time $times value $values {
            if {$time > $start && $time < $end} {
                lappend inside $value
            }
        }
        lappend largest [measure::worst $inside max]
    }
    return [measure::worst $largest max]
}
