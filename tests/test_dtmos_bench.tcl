source [file join $root benches dtmos.tcl]

set finger_a [dict create path xdut.xcore.x1 gate sumn bulk sumn drain fold source tail]
set finger_b [dict create path xdut.xcore.x2 gate sumn bulk sumn drain tail source fold]
set other [dict create path xdut.xcore.x3 gate sump bulk sump drain fold_p source tail]
set printed "
@n.xdut.xcore.x1.nsg13_lv_pmos\[as\] = 2.000000e-12
@n.xdut.xcore.x1.nsg13_lv_pmos\[ps\] = 1.000000e-05
@n.xdut.xcore.x2.nsg13_lv_pmos\[as\] = 3.000000e-12
@n.xdut.xcore.x2.nsg13_lv_pmos\[ps\] = 1.400000e-05
@n.xdut.xcore.x3.nsg13_lv_pmos\[as\] = 7.000000e-12
@n.xdut.xcore.x3.nsg13_lv_pmos\[ps\] = 2.000000e-05
"

test source_junction_sums_fingers {
    lassign [source_junction $printed [list $finger_a $other $finger_b] $finger_b] area perimeter
    near $area 5e-12 1e-18
    near $perimeter 2.4e-5 1e-12
}

test source_junction_other_device {
    lassign [source_junction $printed [list $finger_a $other $finger_b] $other] area perimeter
    near $area 7e-12 1e-18
    near $perimeter 2e-5 1e-12
}

test source_junction_missing_value {
    set partial [string map [list "@n.xdut.xcore.x2.nsg13_lv_pmos\[ps\] = 1.400000e-05" ""] $printed]
    fails {source_junction $partial [list $finger_a $finger_b] $finger_a} "*no ps for xdut.xcore.x2*"
}

test source_junction_garbled_value {
    set garbled [string map [list "= 3.000000e-12" "= nan"] $printed]
    fails {source_junction $garbled [list $finger_a $finger_b] $finger_a} "*as = nan*"
}

test source_junction_no_finger {
    fails {source_junction $printed [list $other] $finger_a} "*no finger*"
}

# the first sample after the wake-up is held in the hold that ends one
# period after the first sample edge
test sample_index_first_sample {
    set first [first_sample_edge]
    set all [all_samples]
    same [lindex $all [sample_index [expr {$first + $period}]]] [lindex $samples 0]
    same [lindex $all [sample_index [expr {$first + 2 * $period}]]] [lindex $samples 1]
    same [lindex $all [sample_index [expr {$first}]]] [lindex $wake_samples end]
}

test sample_index_first_period {
    same [sample_index [expr {$clock_delay + $period}]] 0
    same [sample_index [expr {$clock_delay + 5 * $period + 0.3e-9}]] 4
}

test all_samples_wrong_wake_length {
    set saved $wake_samples
    set wake_samples [lrange $wake_samples 1 end]
    set status [catch all_samples message]
    set wake_samples $saved
    same $status 1
    if {![string match "*wake-up samples for the*" $message]} {
        error "unexpected message $message"
    }
}

test input_sources_start_at_a_rail {
    set sources [input_sources]
    same [lrange [dict get $sources positive] 0 1] [list 0 vdd]
    same [lrange [dict get $sources negative] 0 1] [list 0 0]
    same [lrange [dict get $sources gain1] 0 1] [list 0 0]
    same [lrange [dict get $sources gain0] 0 1] [list 0 0]
}

# sample 4 of the second period is held at gain 4 and sampled 1 ns after the
# rising edge at 0.25 us; its gain code is set 50 ns before that edge
test input_sources_gain_and_level {
    set saved_wake $wake_samples
    set saved_samples $samples
    set wake_samples [concat [list 1 -1.2:4] [lrange $wake_samples 2 end]]
    set sources [input_sources]
    set wake_samples $saved_wake
    same [lrange [dict get $sources gain1] 2 5] [list 2.000000e-07 0 2.001000e-07 vdd]
    same [lrange [dict get $sources gain0] 2 5] [list 2.000000e-07 0 2.001000e-07 0]
    same [lrange [dict get $sources positive] 2 5] [list 2.510000e-07 vdd/2+(0.25) 2.511000e-07 vdd/2+(-0.075)]
    same [lrange [dict get $sources negative] 2 5] [list 2.510000e-07 vdd/2-(0.25) 2.511000e-07 vdd/2-(-0.075)]
}

test sides_scale_with_gain {
    same [sides 1] [list "{vdd/2+(0.25)}" "{vdd/2-(0.25)}"]
    same [sides 1:2] [list "{vdd/2+(0.125)}" "{vdd/2-(0.125)}"]
    same [sides -1.2:4] [list "{vdd/2+(-0.075)}" "{vdd/2-(-0.075)}"]
    same [sides rail_negative:4] [list 0 "{vdd}"]
}

test sample_gain_garbled {
    fails {sample_gain 1:3} "*no gain of 1, 2 or 4*"
    fails {sample_gain 1:2:4} "*no gain of 1, 2 or 4*"
    fails {sides rail_sideways} "*neither a number nor a rail*"
}

test over_and_in_range {
    same [in_range -1:4] 1
    same [in_range 1.2:2] 0
    same [over_range 1.2:2] 1
    same [over_range rail_positive:4] 0
    same [over_range 0.5] 0
}
