set root [file normalize [pwd]]
source [file join $root scripts measure.tcl]
source [file join $root scripts dtmos.tcl]
source [file join $root scripts bench.tcl]

set ports {VDD VSS INP INN OUTP OUTN VCMI VCMO CLK PD READY GAIN1 GAIN0}
set upper_levels {spice/sampler.spice build/rtl/sequencer.spice benches/harness.spice}
set stdcell_library [file join ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# timeline, in seconds
set period 200e-9
set clock_delay 50e-9
set release 200e-9
set wake_allowance 2.2e-6
set input_lag 1e-9
set edge 100e-12
set hold_lead 1e-9

# Held samples after the wake-up, as differential input in units of half
# the input full scale (0.25 V per side at gain 1), or a rail, each with its
# hold gain after a colon where it is not 1. The ADC capacitor keeps the
# previous sample, so each sign change is a loaded full-scale step. At gains
# 2 and 4 the flipped capacitance cannot take the charge of a rail sample,
# so the summing nodes move apart and steer the tail into one input.
set samples {1.2:4 -1.2:4 rail_positive:4 rail_negative:4 -1 1 -1 1 1.2 -1.2 rail_positive rail_negative 1 -1}

# Samples of the periods before the first of those, from the first period on,
# so that the wake-up holds carry signal. The input sits at a rail through
# power-down and the CMFB-reset hold, whose CMFB is pinned to VBCM, and the
# first hold with the CMFB free takes the opposite over-range step.
set wake_samples {rail_positive rail_positive rail_positive rail_positive rail_positive
    -1.2 rail_negative 1.2:2 -1.2:2 rail_positive:2 rail_negative:2 1:2}

proc sample_value {sample} {
    return [lindex [split $sample :] 0]
}

proc sample_gain {sample} {
    set parts [split $sample :]
    set gain [expr {[llength $parts] > 1 ? [lindex $parts 1] : 1}]
    if {$gain ni {1 2 4} || [llength $parts] > 2} {
        error "sample [list $sample] has no gain of 1, 2 or 4"
    }
    return $gain
}

proc in_range {sample} {
    set value [sample_value $sample]
    return [expr {[string is double -strict $value] && abs($value) <= 1}]
}

proc over_range {sample} {
    set value [sample_value $sample]
    return [expr {[string is double -strict $value] && abs($value) > 1}]
}

# side voltages of one sample, as ngspice expressions in vdd
proc sides {sample} {
    set gain [sample_gain $sample]
    switch -- [sample_value $sample] {
        rail_positive {
            return [list "{vdd}" 0]
        }
        rail_negative {
            return [list 0 "{vdd}"]
        }
    }
    set value [sample_value $sample]
    if {![string is double -strict $value]} {
        error "sample [list $sample] is neither a number nor a rail"
    }
    set swing [expr {0.25 * $value / $gain}]
    return [list "{vdd/2+($swing)}" "{vdd/2-($swing)}"]
}

# GAIN1 and GAIN0 of a sample's gain, as ngspice expressions in vdd
proc gain_pins {sample} {
    switch -- [sample_gain $sample] {
        1 { return [list 0 0] }
        2 { return [list 0 "{vdd}"] }
        4 { return [list "{vdd}" 0] }
    }
}

proc first_sample_edge {} {
    global period clock_delay release wake_allowance
    # the small offset keeps an edge that falls exactly on the allowance
    set cycles [expr {ceil(($release + $wake_allowance - $clock_delay) / $period - 1e-9)}]
    return [expr {$clock_delay + $cycles * $period}]
}

# every sample from the first period on, held in the hold that ends at the
# rising edge after its period's
proc all_samples {} {
    global samples wake_samples period clock_delay
    set periods [expr {round(([first_sample_edge] - $clock_delay) / $period)}]
    if {[llength $wake_samples] != $periods} {
        error "[llength $wake_samples] wake-up samples for the $periods periods before the first sample"
    }
    return [concat $wake_samples $samples]
}

proc sample_index {rising} {
    global period clock_delay
    return [expr {round(($rising - $clock_delay) / $period) - 1}]
}

# Each sample's input follows the rising edge of its period, and its gain
# code is set a quarter period before that edge, in the hold before.
proc input_sources {} {
    global period clock_delay input_lag edge
    set sources [dict create]
    set index 0
    foreach sample [all_samples] {
        lassign [sides $sample] high low
        lassign [gain_pins $sample] one zero
        set values [dict create positive $high negative $low gain1 $one gain0 $zero]
        set moves [dict create positive $input_lag negative $input_lag \
            gain1 [expr {-$period / 4}] gain0 [expr {-$period / 4}]]
        dict for {name value} $values {
            if {$index == 0} {
                dict set sources $name [list 0 $value]
            } else {
                set time [expr {$clock_delay + $index * $period + [dict get $moves $name]}]
                dict lappend sources $name [format %.6e $time] [dict get $last $name] \
                    [format %.6e [expr {$time + $edge}]] $value
            }
        }
        set last $values
        incr index
    }
    return [dict map {name points} $sources {join $points}]
}

proc clamp_current {clamp} {
    set model [expr {[dict get $clamp role] eq "sensor" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    return "@n.[dict get $clamp path].n$model\[ids\]"
}

proc probe {net} {
    return [expr {$net eq "0" ? "0" : "v($net)"}]
}

proc write_deck {path devices clamps stdcells stop} {
    global root upper_levels ports period clock_delay release edge
    set sources [input_sources]
    set high_time [expr {$period / 2 - $edge}]

    set deck "* dtmos junction stress of the sampler at $::env(SIGNOFF_CORNER)\n"
    append deck ".include $::env(SIGNOFF_HEADER)\n"
    append deck ".include $::env(SIGNOFF_NETLIST)\n"
    foreach level $upper_levels {
        append deck ".include [file join $root $level]\n"
    }
    if {$stdcells ne ""} {
        append deck ".include $stdcells\n"
    }
    append deck "\nxdut $ports sampler\n"
    append deck "
* supplies
vdd VDD 0 {vdd}
vss VSS 0 0
vclock VDDCLK 0 {vdd}

* clock, high to sample and high at the operating point, where a low
* clock leaves the clock gate's latch with no unique solution at ss
vsource source 0 pulse({vdd} 0 [expr {$clock_delay + $period / 2}] $edge $edge $high_time $period)
xclock source CLK holden holdenb VDDCLK VSS clock_driver

* power-down, released at [expr {$release * 1e9}] ns
vpd pdsource 0 pwl(0 {vdd} $release {vdd} [expr {$release + $edge}] 0)
rpd pdsource PD 500

* gain code
vgain1 gain1source 0 pwl([dict get $sources gain1])
rgain1 gain1source GAIN1 500
vgain0 gain0source 0 pwl([dict get $sources gain0])
rgain0 gain0source GAIN0 500

* inputs
vinp inpsource 0 pwl([dict get $sources positive])
rinp inpsource INP 500
vinn innsource 0 pwl([dict get $sources negative])
rinn innsource INN 500

* references
vvcmi vcmilevel 0 0.56
xvcmi vcmilevel VCMI VSS reference
vvcmo vcmolevel 0 {vdd/2}
xvcmo vcmolevel VCMO VSS reference

* adc load on each output
xloadp OUTP holden holdenb VDDCLK VSS adc_load
xloadn OUTN holden holdenb VDDCLK VSS adc_load
"
    set saved {v(clk) v(pd) v(ready) v(outp) v(outn) v(xdut.ph2) v(xdut.cmfb_reset)}
    foreach device $devices {
        foreach key {gate source drain} {
            set net [dict get $device $key]
            if {$net ne "0" && "v($net)" ni $saved} {
                lappend saved "v($net)"
            }
        }
        foreach quantity {isb ids} {
            lappend saved "@n.[dict get $device path].nsg13_lv_pmos\[$quantity\]"
        }
    }
    foreach clamp $clamps {
        lappend saved [clamp_current $clamp]
    }
    append deck "\n.option method=gear reltol=1e-3\n"
    append deck ".save [join $saved "\n+ "]\n"
    append deck ".tran 1n [format %.6e $stop] 0 0.5n\n"

    set lets {}
    set columns {}
    set areas {}
    set index 0
    foreach device $devices {
        set at "@n.[dict get $device path].nsg13_lv_pmos"
        # An extracted finger may name its drain and source either way round,
        # so the higher of the two diffusions is taken as the source.
        set source [probe [dict get $device source]]
        set drain [probe [dict get $device drain]]
        lappend lets "let vsg_$index = ($source + $drain + abs($source - $drain)) / 2 - [probe [dict get $device gate]]"
        lappend lets "let isb_$index = $at\[isb\]"
        lappend lets "let ids_$index = $at\[ids\]"
        lappend columns vsg_$index isb_$index ids_$index
        lappend areas "print $at\[as\] $at\[ps\]"
        incr index
    }
    set index 0
    foreach clamp $clamps {
        lappend lets "let clamp_$index = abs([clamp_current $clamp])"
        lappend columns clamp_$index
        incr index
    }
    append deck "
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
[join $lets \n]
wrdata [file join [file dirname $path] dtmos_wave.txt] v(clk) v(pd) v(ready) v(outp) v(outn) v(xdut.ph2) v(xdut.cmfb_reset)
wrdata [file join [file dirname $path] dtmos_devices.txt] [join $columns]
[join $areas \n]
quit
.endc
.end
"
    spill $path $deck
}

# Source area and perimeter of a device, summed over its fingers (every
# device on the same nets), from the values that the run printed.
proc source_junction {log devices device} {
    set printed [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(@\S+) = (\S+)\s*$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set key [dtmos::key $device]
    set area 0.0
    set perimeter 0.0
    set fingers 0
    foreach other $devices {
        if {[dtmos::key $other] ne $key} {
            continue
        }
        set at "@n.[dict get $other path].nsg13_lv_pmos"
        foreach {name total} {as area ps perimeter} {
            if {![dict exists $printed "$at\[$name\]"]} {
                error "the run printed no $name for [dict get $other path]"
            }
            set value [dict get $printed "$at\[$name\]"]
            if {![measure::finite $value] || $value <= 0} {
                error "the run printed $name = $value for [dict get $other path]"
            }
            set $total [expr {[set $total] + $value}]
        }
        incr fingers
    }
    if {$fingers == 0} {
        error "no finger of [dict get $device path] among the devices"
    }
    return [list $area $perimeter]
}

# Collector current of the kit's vertical PNP (pnpMPA: source diffusion as
# emitter, n-well as base, substrate as collector) with the given emitter
# and its junction forward biased by vsg, at the corner's temperature.
proc pnp_collector {directory area perimeter vsg} {
    set deck [file join $directory pnp.sp]
    spill $deck "* vertical pnp under a DTMOS source at $::env(SIGNOFF_CORNER)
.include $::env(SIGNOFF_HEADER)
xpnp collector base emitter pnpMPA a=[format %.6e $area] p=[format %.6e $perimeter]
vemitter emitter 0 [format %.6f $vsg]
vbase base 0 0
vcollector collector 0 0
.control
op
let pnp_collector = i(vcollector)
print pnp_collector
quit
.endc
.end
"
    set log [file join $directory pnp.log]
    simulate $deck $log
    set current [dict get [measure::printed [slurp $log] pnp_collector] pnp_collector]
    if {$current <= 0} {
        error "the PNP's collector carries [format %.4g $current] A out of the substrate"
    }
    return $current
}

proc evaluate {devices clamps directory stop report notes} {
    global period hold_lead samples
    set vdd [need SIGNOFF_VDD]
    set wave [measure::read_table [file join $directory dtmos_wave.txt]]
    set table [measure::read_table [file join $directory dtmos_devices.txt]]
    set time [measure::column $wave time]
    if {[lindex $time end] < $stop - 1e-12} {
        error "the run ended at [lindex $time end] s, short of $stop s"
    }
    if {[measure::column $table time] ne $time} {
        error "the two tables of one run have different time points"
    }

    set ready [measure::crossings $time [measure::column $wave v(ready)] [expr {$vdd / 2}] rise]
    if {[llength $ready] == 0} {
        error "READY never rose"
    }
    set ready [lindex $ready 0]

    # holds after READY: in range, measured just before the closing edge,
    # and over range, measured over the whole hold
    set clock [measure::column $wave v(clk)]
    set falls [measure::crossings $time $clock [expr {$vdd / 2}] fall]
    set all [all_samples]
    set ends {}
    set names {}
    set over {}
    set resets {}
    foreach rising [measure::crossings $time $clock [expr {$vdd / 2}] rise] {
        set index [sample_index $rising]
        set sample [expr {$index < 0 ? "none" : [lindex $all $index]}]
        set opened {}
        foreach fall $falls {
            if {$fall < $rising} {
                set opened $fall
            }
        }
        if {$opened eq ""} {
            continue
        }

        # a hold in the CMFB-reset state: ph2 and the reset both high within it
        set middle [expr {($opened + $rising) / 2}]
        set phase [measure::interpolate $time [measure::column $wave v(xdut.ph2)] $middle]
        set reset [measure::interpolate $time [measure::column $wave v(xdut.cmfb_reset)] $middle]
        if {$phase > $vdd / 2 && $reset > $vdd / 2} {
            lappend resets [list $opened $rising $sample]
        }

        if {$rising <= $ready} {
            continue
        }
        if {[in_range $sample]} {
            lappend ends [expr {$rising - $hold_lead}]
            lappend names "hold ending [format %.1f [expr {$rising * 1e9}]] ns, sample $sample"
        } elseif {[over_range $sample]} {
            lappend over [list $opened $rising]
        }
    }
    if {[llength $ends] == 0} {
        error "no in-range hold after READY"
    }
    if {[llength $over] == 0} {
        error "no over-range hold after READY"
    }
    if {[llength $resets] == 0} {
        error "no hold ran with the CMFB in reset"
    }
    set railed [lsearch -all -inline -glob [lmap hold $resets {sample_value [lindex $hold 2]}] rail_*]
    if {[llength $railed] == 0} {
        error "no CMFB-reset hold held a rail sample, only [join [lmap hold $resets {lindex $hold 2}] {, }]"
    }

    set lines [concat $notes [list "READY rose at [format %.1f [expr {$ready * 1e9}]] ns"]]
    foreach hold $resets {
        lassign $hold opened closed sample
        lappend lines "CMFB-reset hold from [format %.1f [expr {$opened * 1e9}]] to [format %.1f [expr {$closed * 1e9}]] ns, sample $sample"
    }
    lappend lines ""
    set reset_windows [lmap hold $resets {lrange $hold 0 1}]
    set vsg_worst {}
    set body_worst {}
    set cascode_worst {}
    set reset_worst {}
    set highest_at {}
    set index 0
    foreach device $devices {
        set vsg [measure::column $table vsg_$index]
        set isb [measure::interpolate $time [measure::column $table isb_$index] $ends]
        set ids [measure::interpolate $time [measure::column $table ids_$index] $ends]
        set shares {}
        foreach body $isb drain $ids {
            if {$drain == 0} {
                error "[dict get $device path] carries no drain current at the end of a hold"
            }
            lappend shares [expr {100.0 * abs($body) / abs($drain)}]
        }
        set highest [measure::worst $vsg max]
        set largest [measure::worst $shares max]
        lappend vsg_worst $highest
        lappend body_worst $largest
        lappend reset_worst [dtmos::largest_within $time $vsg $reset_windows]
        set position [lsearch -exact -real $vsg $highest]
        set at [lindex $time $position]
        set body [lindex [measure::column $table isb_$index] $position]
        lappend highest_at [list $highest $index $at $body]
        set hold [lindex $names [lsearch -exact -real $shares $largest]]
        lappend lines "[dict get $device path]: diffusions [dict get $device source] and [dict get $device drain], gate [dict get $device gate]"
        lappend lines "  largest vsg [format %.4f $highest] V at [format %.2f [expr {$at * 1e9}]] ns, body current [format %.4g [expr {abs($body) * 1e9}]] nA"
        lappend lines "  largest isb/ids [format %.4g $largest] % at the $hold"
        if {[dict get $device drain] in {outp outn} || [dict get $device source] in {outp outn}} {
            set within [dtmos::largest_within $time $vsg $over]
            lappend cascode_worst $within
            lappend lines "  largest vsg over range [format %.4f $within] V"
        }
        incr index
    }
    if {[llength $cascode_worst] == 0} {
        error "no DTMOS cascode on an output"
    }

    # clamp current per output at the end of each in-range hold
    set per_output [dict create]
    set index 0
    foreach clamp $clamps {
        set current [measure::interpolate $time [measure::column $table clamp_$index] $ends]
        set output [dict get $clamp output]
        if {[dict exists $per_output $output]} {
            set current [lmap a [dict get $per_output $output] b $current {expr {$a + $b}}]
        }
        dict set per_output $output $current
        incr index
    }
    if {[lsort [dict keys $per_output]] ne {outn outp}} {
        error "no clamp found on both outputs"
    }
    set clamp_worst {}
    lappend lines ""
    dict for {output currents} $per_output {
        set largest [measure::worst $currents max]
        lappend clamp_worst $largest
        set hold [lindex $names [lsearch -exact -real $currents $largest]]
        lappend lines "clamp on $output: largest current [format %.4g [expr {$largest * 1e9}]] nA at the $hold"
    }
    spill $report "[join $lines \n]\n"
    set highest [lindex [lsort -real -decreasing -index 0 $highest_at] 0]
    return [dict create vsg [measure::worst $vsg_worst max] body [measure::worst $body_worst max] \
        cascode [measure::worst $cascode_worst max] clamp [expr {1e9 * [measure::worst $clamp_worst max]}] \
        reset [measure::worst $reset_worst max] highest_device [lindex $highest 1] \
        highest_body [expr {abs([lindex $highest 3])}]]
}

proc main {} {
    global root upper_levels stdcell_library ports samples period
    set directory [need SIGNOFF_DIR]
    need SIGNOFF_HEADER
    need SIGNOFF_CORNER
    need SIGNOFF_VDD

    set text [slurp [need SIGNOFF_NETLIST]]
    foreach level $upper_levels {
        append text \n [slurp [file join $root $level]]
    }

    set stdcells [standard_cells $text $directory]
    if {$stdcells ne ""} {
        append text \n [slurp $stdcells]
    }
    set missing [dtmos::missing $text]
    if {[llength $missing] > 0} {
        error "no definition of [join $missing {, }]"
    }

    set notes {}
    set redefined [dict get [dtmos::parse $text] redefined]
    if {[llength $redefined] > 0} {
        lappend notes "defined twice, first definition kept as in ngspice: [join $redefined {, }]"
    }
    set all [dtmos::devices $text xdut sampler $ports]
    set devices [dtmos::find $text xdut sampler $ports]
    if {[llength $devices] == 0} {
        error "no DTMOS device in sampler"
    }
    set clamps [dtmos::clamps $all {outp outn} vss]

    # The schematic's DTMOS devices, counted from the cells' own netlists,
    # must be there in what is simulated, which may be an extracted layout.
    set schematic [join [lmap path [lsort [glob -nocomplain [file join $root build cells *.spice]]] {slurp $path}] \n]
    if {$schematic eq ""} {
        error "no schematic netlist in build/cells"
    }
    foreach level $upper_levels {
        append schematic \n [slurp [file join $root $level]]
    }
    set kit_cells [lsearch -all -inline -glob [dtmos::missing $schematic] sg13g2_*]
    if {[llength $kit_cells] > 0} {
        append schematic \n [dtmos::extract [slurp [file join [need PDK_ROOT] $stdcell_library]] $kit_cells]
    }
    set expected [dtmos::groups [dtmos::find $schematic xdut sampler $ports]]
    set count [dtmos::groups $devices]
    measure::figure dtmos_devices $count
    if {$count != $expected} {
        error "the simulated netlist has $count DTMOS devices and the schematic $expected"
    }

    set stop [expr {[first_sample_edge] + [llength $samples] * $period + 20e-9}]
    set deck [file join $directory dtmos.sp]
    write_deck $deck $devices $clamps $stdcells $stop
    simulate $deck [file join $directory dtmos.log]
    set result [evaluate $devices $clamps $directory $stop [file join $directory dtmos_report.txt] $notes]
    measure::figure vsg_max_v [dict get $result vsg]
    measure::figure body_pct [dict get $result body]
    measure::figure overrange_cascode_vsg_v [dict get $result cascode]
    measure::figure inrange_clamp_na [dict get $result clamp]
    measure::figure reset_hold_vsg_v [dict get $result reset]

    # the vertical PNP under the device with the largest forward bias
    set device [lindex $devices [dict get $result highest_device]]
    lassign [source_junction [slurp [file join $directory dtmos.log]] $devices $device] area perimeter
    set collector [pnp_collector $directory $area $perimeter [dict get $result vsg]]
    measure::figure body_at_vsg_max_na [expr {[dict get $result highest_body] * 1e9}]
    measure::figure pnp_emitter_um2 [expr {$area * 1e12}]
    measure::figure pnp_collector_na [expr {$collector * 1e9}]
}

script_main "dtmos bench" main
