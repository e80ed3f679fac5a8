set root [file normalize [pwd]]
source [file join $root scripts measure.tcl]
source [file join $root scripts dtmos.tcl]
source [file join $root scripts split.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts model.tcl]

set upper_levels {spice/sampler.spice build/rtl/sequencer.spice benches/harness.spice}

# ramp of the transistor deck: samples taken at 1.9 us and every period after
set period 200e-9
set first_sample 1.9e-6
set ramp_samples 21
set read_delay 95e-9

# coherent tone near Nyquist
set tone_samples 4096
set tone_cycles 1993
set seed 1

# A deck from its template in benches/, with the given words replaced first.
proc run_deck {name {includes {}} {words {}}} {
    global root directory
    set template [file join $root benches $name.sp]
    if {[llength $words] > 0} {
        set text [slurp $template]
        foreach {key value} $words {
            if {[string first $key $text] < 0} {
                error "$name.sp has no $key"
            }
        }
        set template [file join $directory ${name}_template.sp]
        spill $template [string map $words $text]
    }
    set path [file join $directory $name.sp]
    write_deck $template $path $includes
    simulate $path [file join $directory $name.log]
    return [slurp [file join $directory $name.log]]
}

# switch on-resistance against level and the sampling capacitor, at the sizes
# of the simulated netlist
proc sampling_network {netlist vdd} {
    global directory
    set words {}
    foreach {key instance} {@INPUT@ xs2p @TOP@ xs1p @CAPACITOR@ xcsp} {
        set parameters {}
        dict for {name value} [model::instance_parameters $netlist sampling $instance] {
            lappend parameters $name=$value
        }
        lappend words $key [join $parameters]
    }
    set capacitor [dict get [measure::printed [run_deck model_switch {} $words] sampling_farads] sampling_farads]
    if {$capacitor <= 0} {
        error "the sampling capacitor measures $capacitor F"
    }

    set table [measure::read_table [file join $directory model_switch.dat]]
    set levels [measure::column $table level]
    set fit [model::switch_fit $levels [measure::column $table input_ohms] [expr {$vdd / 2.0}] 0.25]
    set top [measure::interpolate $levels [measure::column $table top_ohms] 0.56]
    return [list {*}$fit $top $capacitor]
}

# loop gain and crossover in hold, from the stability bench's own deck
proc loop {} {
    global root directory
    set folder [file join $directory loop]
    file mkdir $folder
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $root benches stability.tcl] 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    if {$failed} {
        error "the loop run failed: $output"
    }
    return [measure::printed $output {dm_loop_db dm_ugf_hz dm_beta_cross}]
}

proc main {} {
    global root directory upper_levels period first_sample ramp_samples read_delay
    global tone_samples tone_cycles seed
    set directory [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set kelvin [expr {[need SIGNOFF_TEMP] + 273.15}]
    set netlist [slurp [need SIGNOFF_NETLIST]]

    # sampling network
    lassign [sampling_network $netlist $vdd] gon_centre gon_slope gon_curve top_ohms capacitor
    measure::figure sampling_capacitor_pf [expr {$capacitor * 1e12}]
    measure::figure input_switch_ohm [expr {1.0 / $gon_centre}]
    measure::figure gon_centre_ms [expr {$gon_centre * 1e3}]
    measure::figure gon_slope_ms_per_v [expr {$gon_slope * 1e3}]
    measure::figure gon_curve_ms_per_v2 [expr {$gon_curve * 1e3}]
    measure::figure top_switch_ohm $top_ohms

    # gain at VCMO and at the edge of full scale
    set gains [measure::printed [run_deck ota_ac] {gain_db gain_edge_db}]
    set gain_centre [expr {pow(10, [dict get $gains gain_db] / 20.0)}]
    set gain_edge [expr {pow(10, [dict get $gains gain_edge_db] / 20.0)}]
    measure::figure gain_centre_db [dict get $gains gain_db]
    measure::figure gain_edge_db [dict get $gains gain_edge_db]

    # Feedback factor and time constant in hold. The OTA's input capacitance
    # falls from about 1.1 pF per side at 10 kHz to 0.4 pF above 1 MHz (tt), so
    # the static error takes the feedback factor at DC, and the slew the one
    # at crossover.
    set hold [loop]
    set loop_gain [expr {pow(10, [dict get $hold dm_loop_db] / 20.0)}]
    set beta [expr {$loop_gain / $gain_centre}]
    set beta_cross [dict get $hold dm_beta_cross]
    set tau [expr {1.0 / (2.0 * acos(-1) * [dict get $hold dm_ugf_hz])}]
    measure::figure loop_gain_db [dict get $hold dm_loop_db]
    measure::figure beta $beta
    measure::figure beta_crossover $beta_cross
    measure::figure tau_ns [expr {$tau * 1e9}]

    # slew from the largest output current
    run_deck model_transfer
    set table [measure::read_table [file join $directory model_transfer.dat]]
    lassign [model::transfer [measure::column $table input] [measure::column $table output]] gm current
    set slew [expr {$current / ($beta_cross * $gm * $tau)}]
    measure::figure gm_us [expr {$gm * 1e6}]
    measure::figure slew_current_ua [expr {$current * 1e6}]
    measure::figure slew_v_per_us [expr {$slew * 1e-6}]

    # noise
    set split [file join $directory core_split.spice]
    spill $split [split::gates $netlist ota_cmfb VCMFB ota_cmfb_split VCMFB_GATES]
    set noise [measure::printed [run_deck model_noise [list $split]] {output_noise_v held_noise_v}]
    set noise [dict merge $noise [measure::printed [run_deck model_track] \
        {resistor_ohms track_noise_v resistor_density transistor_density}]]
    set thermal [expr {4.0 * 1.380649e-23 * $kelvin * [dict get $noise resistor_ohms]}]
    set ratio [expr {[dict get $noise resistor_density] ** 2 / $thermal}]
    measure::figure resistor_noise_ratio $ratio
    if {$ratio < 0.8 || $ratio > 1.25} {
        error "the rppd makes [format %.3g $ratio] times its thermal noise 4kTR"
    }
    if {[dict get $noise transistor_density] <= 0} {
        error "the NMOS makes no drain noise"
    }
    foreach name {output_noise_v held_noise_v track_noise_v} {
        if {[dict get $noise $name] <= 0} {
            error "$name is [dict get $noise $name]"
        }
    }
    set table [measure::read_table [file join $directory model_noise.dat]]
    set ota_noise [model::remaining_noise [measure::column $table frequency_hz] \
        [measure::column $table onoise_spectrum] [measure::column $table adc_switch] \
        [dict get $noise held_noise_v]]
    set ktc_noise [dict get $noise track_noise_v]
    puts "model: the noise figures are estimates from .noise, since devices are silent in a transient"
    measure::figure output_noise_estimate_uv [expr {[dict get $noise output_noise_v] * 1e6}]
    measure::figure ota_noise_estimate_uv [expr {$ota_noise * 1e6}]
    measure::figure ktc_noise_estimate_uv [expr {$ktc_noise * 1e6}]
    measure::figure noise_estimate_uv [expr {hypot($ota_noise, $ktc_noise) * 1e6}]

    # the transistors over the ramp
    set text $netlist
    foreach level $upper_levels {
        append text \n [slurp [file join $root $level]]
    }
    set stdcells [standard_cells $text $directory]
    set last_sample [expr {$first_sample + ($ramp_samples - 1) * $period}]
    run_deck model_ramp [expr {$stdcells eq "" ? {} : [list $stdcells]}] [list \
        @FIRST@ [format %.6e $first_sample] @LAST@ [format %.6e $last_sample] \
        @STOP@ [format %.6e [expr {$last_sample + $period}]]]
    set table [measure::read_table [file join $directory model_ramp.dat]]
    set time [measure::column $table time]
    set reads {}
    for {set k 0} {$k < $ramp_samples} {incr k} {
        lappend reads [expr {$first_sample + $k * $period + $read_delay}]
    }
    foreach ready [measure::interpolate $time [measure::column $table ready] $reads] read $reads {
        if {$ready < $vdd / 2} {
            error "READY is low at [format %.4g $read] s in the transistor ramp"
        }
    }
    set transistors [measure::interpolate $time [measure::column $table diff] $reads]
    set levels [measure::interpolate $time [measure::column $table level] \
        [lmap read $reads {expr {$read - $read_delay}}]]

    # the model over the same ramp, noiseless as the transient is, and over a tone
    set parameters [list VDD $vdd SOURCE_OHMS 500.0 CS $capacitor \
        GON_CENTRE $gon_centre GON_SLOPE $gon_slope GON_CURVE $gon_curve S1_OHMS $top_ohms \
        GAIN_CENTRE $gain_centre GAIN_EDGE $gain_edge BETA $beta TAU $tau SLEW $slew \
        FIRST_SAMPLE $first_sample]
    set ramp [list {*}$parameters SAMPLES $ramp_samples RAMP_START $first_sample RAMP_END $last_sample]
    set tone [list {*}$parameters SAMPLES $tone_samples TONE 1 TONE_CYCLES $tone_cycles \
        KTC_NOISE $ktc_noise OTA_NOISE $ota_noise SEED $seed]
    set file [open [file join $directory model_parameters.txt] w]
    foreach {key value} $parameters {
        puts $file "$key $value"
    }
    puts $file "KTC_NOISE $ktc_noise\nOTA_NOISE $ota_noise"
    close $file
    set model [dict get [model::icarus $root $directory ramp $ramp] held]
    if {[llength $model] != $ramp_samples} {
        error "the model gave [llength $model] held values for $ramp_samples samples"
    }
    set record [dict get [model::icarus $root $directory tone $tone] held]
    if {[llength $record] != $tone_samples} {
        error "the model gave [llength $record] held values for $tone_samples samples"
    }

    set report [open [file join $directory model_ramp.txt] w]
    puts $report "read level transistors model"
    foreach read $reads level $levels a $transistors b $model {
        puts $report [format "%.6e %.9e %.9e %.9e" $read $level $a $b]
    }
    close $report
    measure::figure agree_mv [expr {[model::largest_difference $transistors $model] * 1e3}]
    measure::figure sndr_db [model::sndr $record $tone_cycles]
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
