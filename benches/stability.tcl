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

    set values [measure::printed [slurp $log] $figures]
    foreach name $figures {
        measure::figure $name [dict get $values $name]
    }
}

if {[catch main message]} {
    puts stderr "stability bench: $message"
    exit 1
}
