set root [file normalize [pwd]]
source [file join $root scripts measure.tcl]
source [file join $root scripts split.tcl]
source [file join $root scripts bench.tcl]

set figures {op_error_mv dm_loop_db dm_ugf_hz dm_phase_deg dm_beta_dc dm_beta_cross cm_loop_db cm_ugf_hz cm_phase_deg pm_deg cm_pm_deg}

proc main {} {
    global root figures
    set directory [need SIGNOFF_DIR]

    # core copy with the sink gates on a port of their own
    set split [file join $directory core_split.spice]
    spill $split [split::gates [slurp [need SIGNOFF_NETLIST]] ota_cmfb VCMFB ota_cmfb_split VCMFB_GATES]

    set path [file join $directory stability.sp]
    write_deck [file join $root benches stability.sp] $path [list $split]
    set log [file join $directory stability.log]
    simulate $path $log

    set values [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp {^\s*([a-z_]+)\s*=\s*(\S+)} $line -> name value] && $name in $figures} {
            dict set values $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "no $name in $log"
        }
        measure::figure $name [dict get $values $name]
    }
}

if {[catch main message]} {
    puts stderr "stability bench: $message"
    exit 1
}
