namespace eval stability {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable figures {op_error_mv dm_loop_db dm_ugf_hz dm_beta_dc dm_beta_cross pm_deg cm_pm_deg}

    # FB1 and FB23 of the frozen hold, which benches/hold_loop.spice sets
    # high for gain 1
    variable settings {
        1 {}
        2 {alter vfb23 dc=0}
        4 {alter vfb1 dc=0
alter vfb23 dc=0}
    }
}
source [file join $stability::root scripts measure.tcl]
source [file join $stability::root scripts split.tcl]
source [file join $stability::root scripts bench.tcl]

# The template's text for one gain: its setting in place of @GAIN@, and
# the loop's table named for the gain.
proc stability::gain_text {text gain} {
    variable settings
    if {![dict exists $settings $gain]} {
        error "no setting for gain [list $gain]"
    }
    foreach key {@GAIN@ @LOOP_DATA@} {
        if {[string first $key $text] < 0} {
            error "the stability template has no $key"
        }
    }
    return [string map [list @GAIN@ [dict get $settings $gain] @LOOP_DATA@ stability_loop_g$gain.dat] $text]
}

# one run of the frozen hold at a gain, with its figures named _gGAIN
proc stability::run_gain {gain split} {
    variable root
    variable figures
    set directory [need SIGNOFF_DIR]
    set template [file join $directory stability_g${gain}_template.sp]
    spill $template [gain_text [slurp [file join $root benches stability.sp]] $gain]
    set path [file join $directory stability_g$gain.sp]
    write_deck $template $path [list $split]
    set log [file join $directory stability_g$gain.log]
    simulate $path $log

    set values [measure::printed [slurp $log] $figures]
    foreach name $figures {
        measure::figure ${name}_g$gain [dict get $values $name]
    }
    return $values
}

proc stability::main {} {
    variable settings
    set directory [need SIGNOFF_DIR]

    # core copy with the sink gates on a port of their own
    set split [file join $directory core_split.spice]
    spill $split [split::gates [slurp [need SIGNOFF_NETLIST]] ota_cmfb VCMFB ota_cmfb_split VCMFB_GATES]

    set margins {}
    set common {}
    foreach gain [dict keys $settings] {
        set values [run_gain $gain $split]
        lappend margins [dict get $values pm_deg]
        lappend common [dict get $values cm_pm_deg]
    }
    measure::figure pm_deg [measure::worst $margins min]
    measure::figure cm_pm_deg [measure::worst $common min]
}

script_main "stability bench" stability::main
