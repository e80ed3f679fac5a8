set root [file normalize [pwd]]
source [file join $root scripts measure.tcl]
source [file join $root scripts dtmos.tcl]
source [file join $root scripts split.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts model.tcl]
source [file join $root benches stability.tcl]

set upper_levels {spice/sampler.spice build/rtl/sequencer.spice benches/harness.spice}
set hold_gains {1 2 4}

# The decks' clock source falls at 100 ns and every period after, and each
# held value is read 95 ns into its hold. From the first hold after READY,
# two runs of the transistors hold the first and the last 16 of 32 samples
# of the tone near Nyquist, and a third, beside them, the 21 samples of the
# ramp.
set period 200e-9
set read_delay 95e-9
set nyquist_first 1.5e-6
set nyquist_holds 32
set first_sample 1.5e-6
set ramp_samples 21

# The model's coherent tone near Nyquist, on a step of 1 ns, on which its
# held values stay within 20 uV of those on its usual 0.1 ns.
set tone_samples 4096
set tone_cycles 1993
set tone_step 1e-9
set seed 1

# summing-node capacitance besides Cs, at a frequency where the sampled noise lies
set summing_frequency 100e6

# Static loop gain in hold, read at a frequency between the DTMOS junctions'
# leak and the OTA's pole, at output levels that gather where it falls.
set static_frequency 10e3
set loop_levels {0 0.25 0.375 0.4375 0.5}

# A deck from its template in benches/, with the given words replaced first,
# written and run under its own name or the one given.
proc run_deck {name {includes {}} {words {}} {as ""}} {
    set path [prepare_deck $name $includes $words $as]
    set log [file rootname $path].log
    simulate $path $log
    return [slurp $log]
}

# start_deck starts a deck in the background, and finish_deck waits for it
# and checks its log as simulate does.
proc start_deck {name {includes {}} {words {}} {as ""}} {
    set path [prepare_deck $name $includes $words $as]
    set log [file rootname $path].log
    set here [pwd]
    cd [file dirname $path]
    set channel [open |[list ngspice -b $path >& $log] w]
    cd $here
    return [list $channel $log]
}

proc finish_deck {handle} {
    lassign $handle channel log
    if {[catch {close $channel} message]} {
        error "ngspice failed ($message), see $log"
    }
    set text [slurp $log]
    foreach pattern {{(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)simulation interrupted} {(?im)^\s*error}} {
        if {[regexp -- $pattern $text line]} {
            error "ngspice reports [list [string trim $line]], see $log"
        }
    }
    return $text
}

# A deck that finish_deck has already closed is left alone, so that the first
# error, and not a missing channel, reaches the report.
proc stop_deck {handle} {
    lassign $handle channel log
    if {[catch {pid $channel} processes]} {
        return
    }
    foreach process $processes {
        catch {exec kill $process}
    }
    catch {close $channel}
}

proc prepare_deck {name includes words {as ""}} {
    global root directory
    if {$as eq ""} {
        set as $name
    }
    set template [file join $root benches $name.sp]
    if {[llength $words] > 0} {
        set text [slurp $template]
        foreach {key value} $words {
            if {[string first $key $text] < 0} {
                error "$name.sp has no $key"
            }
        }
        set template [file join $directory ${as}_template.sp]
        spill $template [string map $words $text]
    }
    set path [file join $directory $as.sp]
    write_deck $template $path $includes
    return $path
}

proc instance_words {parameters} {
    set words {}
    dict for {name value} $parameters {
        lappend words $name=$value
    }
    return [join $words]
}

# Switch on-resistance against level and the sampling capacitor, at the sizes
# of the simulated netlist. Every unit samples the input, so the input switch
# is the units' switches in parallel and Cs the units' capacitors. The model
# holds at exactly the ratio of flipped units, which needs equal units.
proc sampling_network {netlist vdd} {
    global directory
    set lines {}
    foreach {key prefix} {@INPUT@ xs2p @CAPACITOR@ xcsp} {
        set units [model::unit_instances $netlist sampling $prefix]
        if {[llength $units] != 4} {
            error "the sampling cell has [llength $units] units of $prefix, the model holds with 4"
        }
        foreach unit [lrange $units 1 end] {
            if {$unit ne [lindex $units 0]} {
                error "the units of $prefix differ in size, [list $unit] against [list [lindex $units 0]]"
            }
        }
        dict set lines $key {}
        set number 0
        foreach unit $units {
            if {$key eq "@INPUT@"} {
                dict append lines $key "xinput$number level input_end en enb vdd 0 tgate [instance_words $unit]\n"
            } else {
                dict append lines $key "xplate$number plate 0 cap_cmim [instance_words $unit]\n"
            }
            incr number
        }
    }
    set words [list @INPUT@ [dict get $lines @INPUT@] @CAPACITOR@ [dict get $lines @CAPACITOR@] \
        @TOP@ [instance_words [model::instance_parameters $netlist sampling xs1p]]]
    set capacitor [dict get [measure::printed [run_deck model_switch {} $words] sampling_farads] sampling_farads]
    if {$capacitor <= 0} {
        error "the sampling capacitor measures $capacitor F"
    }

    set table [measure::read_table [file join $directory model_switch.dat]]
    set levels [measure::column $table level]
    set ohms [measure::column $table input_ohms]
    return [dict create capacitor $capacitor levels $levels ohms $ohms \
        conductance [model::switch_fit $levels $ohms [expr {$vdd / 2.0}] 0.25] \
        top [measure::interpolate $levels [measure::column $table top_ohms] 0.56]]
}

# The sampling network and the core in ph1 with the summing nodes' loads of
# the top level: the summing node's capacitance besides Cs, the noise of the
# held charge, and the delay of the held charge and the input capacitance at
# levels about VCMO.
proc tracking {capacitor vdd frequency} {
    global root summing_frequency
    set summing {}
    set summing_open {}
    foreach load [model::net_loads [slurp [file join $root spice sampler.spice]] sampler {SUMP SUMN} VSS] {
        lassign $load name net value
        append summing "$name $net 0 cparasitic c=$value\n"
        append summing_open "${name}_open ${net}open 0 cparasitic c=$value\n"
    }
    set levels {}
    for {set k -10} {$k <= 10} {incr k} {
        lappend levels [format %.4f [expr {$vdd / 2.0 + 0.025 * $k}]]
    }
    set log [run_deck model_track {} [list \
        @SUMMING@ $summing @SUMMING_OPEN@ $summing_open @CAPACITOR@ [format %.6e $capacitor] \
        @FREQUENCY@ [format %.6e $summing_frequency] @LEVELS@ $levels @TONE@ [format %.6e $frequency]]]
    set result [measure::printed $log {resistor_ohms summing_farads track_noise_v resistor_density transistor_density}]
    if {[dict get $result summing_farads] <= 0} {
        error "the summing node's capacitance besides Cs is [dict get $result summing_farads] F"
    }
    set rows [model::echoed_rows $log delay_rows 3]
    if {[llength $rows] != [llength $levels]} {
        error "the track deck gave [llength $rows] delay rows for [llength $levels] levels"
    }
    foreach name {levels delays farads} column {0 1 2} {
        dict set result $name [lmap row $rows {lindex $row $column}]
    }
    return $result
}

# Loop gain, crossover and feedback factors in hold at each gain, from the
# stability bench's own run, as a dict by gain.
proc loop {} {
    global root directory hold_gains
    set folder [file join $directory loop]
    file mkdir $folder
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $root benches stability.tcl] 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    if {$failed} {
        error "the loop run failed: $output"
    }
    return [model::gain_figures $output {dm_loop_db dm_ugf_hz dm_beta_dc dm_beta_cross} $hold_gains]
}

# The model's parameters from the block runs, as a list of names and values,
# and the noise estimates.
proc block_runs {netlist vdd kelvin frequency} {
    global directory root hold_gains static_frequency loop_levels

    # sampling network
    set network [sampling_network $netlist $vdd]
    set capacitor [dict get $network capacitor]
    set conductance [dict get $network conductance]
    set top_ohms [dict get $network top]
    measure::figure sampling_capacitor_pf [expr {$capacitor * 1e12}]
    measure::figure input_switch_ohm [expr {1.0 / [lindex $conductance 0]}]
    measure::figure top_switch_ohm $top_ohms

    # Tracking. The input capacitance is fitted as a quartic about VCMO. The
    # delay from an ideal source is S1's time constant plus the switch's
    # resistance times the charge that passes it, so a line in the switch's
    # resistance gives Cs and the rest of the bottom plate.
    set track [tracking $capacitor $vdd $frequency]
    set summing_farads [dict get $track summing_farads]
    set track_levels [dict get $track levels]
    set input [model::polynomial_fit [lmap level $track_levels {expr {$level - $vdd / 2.0}}] [dict get $track farads] 4]
    set ohms [measure::interpolate [dict get $network levels] [dict get $network ohms] $track_levels]
    lassign [measure::line_fit $ohms [dict get $track delays]] charged top_delay
    if {$charged <= 0} {
        error "the delay of the held charge does not rise with the input switch's resistance"
    }
    set bottom_farads [expr {$charged - $capacitor}]
    measure::figure input_capacitance_pf [expr {[lindex $input 0] * 1e12}]
    measure::figure bottom_capacitance_pf [expr {$bottom_farads * 1e12}]
    measure::figure summing_capacitance_pf [expr {$summing_farads * 1e12}]
    measure::figure top_delay_ns [expr {$top_ohms * ($capacitor + $summing_farads) * 1e9}]
    measure::figure top_delay_fit_ns [expr {$top_delay * 1e9}]

    set parameters [list VDD $vdd SOURCE_OHMS 500.0 CS $capacitor]
    foreach name {GON_CENTRE GON_SLOPE GON_CURVE GON_CUBIC GON_QUARTIC} value $conductance {
        lappend parameters $name $value
    }
    foreach name {INPUT_CENTRE INPUT_SLOPE INPUT_CURVE INPUT_CUBIC INPUT_QUARTIC} value $input {
        lappend parameters $name $value
    }
    lappend parameters BOTTOM_FARADS $bottom_farads S1_OHMS $top_ohms SUMMING_FARADS $summing_farads

    # Time constant and slew in hold at each gain. The feedback factor rises
    # from about 0.2 at 10 kHz to 0.4 at the crossover, so the slew takes the
    # one at crossover. The slew comes from the largest output current.
    set hold [loop]
    run_deck model_transfer
    set table [measure::read_table [file join $directory model_transfer.dat]]
    lassign [model::transfer [measure::column $table input] [measure::column $table output]] gm current
    measure::figure gm_us [expr {$gm * 1e6}]
    measure::figure slew_current_ua [expr {$current * 1e6}]
    foreach gain $hold_gains {
        set figures [dict get $hold $gain]
        set beta_cross [dict get $figures dm_beta_cross]
        set tau [expr {1.0 / (2.0 * acos(-1) * [dict get $figures dm_ugf_hz])}]
        set slew [expr {$current / ($beta_cross * $gm * $tau)}]
        measure::figure loop_gain_db_g$gain [dict get $figures dm_loop_db]
        measure::figure beta_dc_g$gain [dict get $figures dm_beta_dc]
        measure::figure beta_crossover_g$gain $beta_cross
        measure::figure tau_ns_g$gain [expr {$tau * 1e9}]
        measure::figure slew_v_per_us_g$gain [expr {$slew * 1e-6}]
        lappend parameters TAU_G$gain $tau SLEW_G$gain $slew
    }

    # Static loop gain in hold, which sets the held value's static error: at
    # zero output at each gain from the loop runs, and its fall with the
    # output from the loop deck at gain 1. The fall is the same at gains 2
    # and 4 within 0.1 % at the three corners.
    set split [file join $directory core_split.spice]
    spill $split [split::gates $netlist ota_cmfb VCMFB ota_cmfb_split VCMFB_GATES]
    foreach gain $hold_gains {
        set table [measure::read_table [file join $directory loop stability_loop_g$gain.dat]]
        set static [model::static_loop [measure::column $table frequency] [measure::column $table dm_db] \
            [measure::column $table dm_phase] $static_frequency]
        measure::figure static_loop_db_g$gain [expr {20.0 * log10($static)}]
        lappend parameters LOOP_G$gain $static
    }
    set hold_loop [file join $directory model_loop_hold.spice]
    spill $hold_loop [model::offset_loop [slurp [file join $root benches hold_loop.spice]]]
    set rows [model::echoed_rows [run_deck model_loop [list $split $hold_loop] [list @LEVELS@ $loop_levels \
        @FREQUENCY@ [format %.6e $static_frequency]]] loop_rows 3]
    if {[llength $rows] != [llength $loop_levels]} {
        error "the loop deck gave [llength $rows] levels for [llength $loop_levels]"
    }
    set loops [lmap row $rows {lindex $row 1}]
    lassign [model::loop_shape [lmap row $rows {lindex $row 0}] $loops] loop_curve loop_quartic
    measure::figure gain_centre_db [expr {20.0 * log10([lindex $rows 0 2])}]
    measure::figure gain_edge_db [expr {20.0 * log10([lindex $rows end 2])}]
    measure::figure loop_edge_fall_pct [expr {100.0 * (1.0 - [lindex $loops end] / [lindex $loops 0])}]
    lappend parameters LOOP_CURVE $loop_curve LOOP_QUARTIC $loop_quartic

    # noise of the resistor and the transistor alone, against theory
    set thermal [expr {4.0 * 1.380649e-23 * $kelvin * [dict get $track resistor_ohms]}]
    set ratio [expr {[dict get $track resistor_density] ** 2 / $thermal}]
    measure::figure resistor_noise_ratio $ratio
    if {$ratio < 0.8 || $ratio > 1.25} {
        error "the rppd makes [format %.3g $ratio] times its thermal noise 4kTR"
    }
    if {[dict get $track transistor_density] <= 0} {
        error "the NMOS makes no drain noise"
    }

    # The held charge is the same at every gain, so its noise at the output
    # is the gain times its noise at gain 1. The OTA's noise is taken in hold
    # at each gain.
    set ktc_noise [dict get $track track_noise_v]
    if {$ktc_noise <= 0} {
        error "track_noise_v is $ktc_noise"
    }
    puts "model: the noise figures are estimates from .noise, since devices are silent in a transient"
    set ota_noises [dict create]
    foreach gain $hold_gains {
        set log [run_deck model_noise [list $split] [list @GAIN@ [dict get $stability::settings $gain] \
            @NOISE_DATA@ model_noise_g$gain.dat] model_noise_g$gain]
        set noise [measure::printed $log {output_noise_v held_noise_v}]
        foreach name {output_noise_v held_noise_v} {
            if {[dict get $noise $name] <= 0} {
                error "$name is [dict get $noise $name] at gain $gain"
            }
        }
        set table [measure::read_table [file join $directory model_noise_g$gain.dat]]
        set ota_noise [model::remaining_noise [measure::column $table frequency_hz] \
            [measure::column $table onoise_spectrum] [measure::column $table adc_switch] \
            [dict get $noise held_noise_v]]
        set held_ktc [expr {$gain * $ktc_noise}]
        measure::figure output_noise_estimate_uv_g$gain [expr {[dict get $noise output_noise_v] * 1e6}]
        measure::figure ota_noise_estimate_uv_g$gain [expr {$ota_noise * 1e6}]
        measure::figure ktc_noise_estimate_uv_g$gain [expr {$held_ktc * 1e6}]
        measure::figure noise_estimate_uv_g$gain [expr {hypot($ota_noise, $held_ktc) * 1e6}]
        dict set ota_noises $gain $ota_noise
    }
    return [dict create parameters $parameters ktc $ktc_noise ota $ota_noises]
}

proc main {} {
    global root directory upper_levels period first_sample ramp_samples read_delay
    global tone_samples tone_cycles tone_step nyquist_first nyquist_holds seed hold_gains
    set directory [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set kelvin [expr {[need SIGNOFF_TEMP] + 273.15}]
    set netlist [slurp [need SIGNOFF_NETLIST]]
    set frequency [expr {$tone_cycles / ($tone_samples * $period)}]

    # The transistors' runs are the bench's longest and need none of the
    # others, so they start first and run beside the block runs.
    set text $netlist
    foreach level $upper_levels {
        append text \n [slurp [file join $root $level]]
    }
    set stdcells [standard_cells $text $directory]
    set includes [expr {$stdcells eq "" ? {} : [list $stdcells]}]
    set last_sample [expr {$first_sample + ($ramp_samples - 1) * $period}]
    # The second half of the tone runs in its own deck, whose tone leads by
    # the first half's 16 periods, a whole number of clock periods.
    set tone_holds [expr {$nyquist_holds / 2}]
    set tone_stop [expr {$nyquist_first + $tone_holds * $period}]
    set runs {}
    foreach part {1 2} {
        set lead [expr {($part - 1) * $tone_holds * $period}]
        set phase [expr {fmod(360.0 * $frequency * $lead, 360.0)}]
        lappend runs [start_deck model_circuit $includes [list @FREQUENCY@ [format %.12e $frequency] \
            @PHASE@ [format %.9f $phase] @SWITCH@ [format %.6e $tone_stop] @FIRST@ [format %.6e $tone_stop] \
            @LAST@ [format %.6e [expr {$tone_stop + $period}]] \
            @STOP@ [format %.6e $tone_stop] @OUTPUT@ model_tone_$part.dat] model_tone_$part]
    }
    lappend runs [start_deck model_circuit $includes [list @FREQUENCY@ [format %.12e $frequency] \
        @PHASE@ 0 @SWITCH@ 0 @FIRST@ [format %.6e $first_sample] @LAST@ [format %.6e $last_sample] \
        @STOP@ [format %.6e [expr {$last_sample + $period}]] @OUTPUT@ model_ramp.dat] model_ramp]
    if {[catch {
        set blocks [block_runs $netlist $vdd $kelvin $frequency]
        foreach run $runs {
            finish_deck $run
        }
    } message options]} {
        foreach run $runs {
            stop_deck $run
        }
        return -options $options $message
    }
    set parameters [dict get $blocks parameters]
    set ktc_noise [dict get $blocks ktc]
    set ota_noise [dict get $blocks ota]

    # the transistors over the ramp, and the phase edges after READY
    set table [measure::read_table [file join $directory model_ramp.dat]]
    set time [measure::column $table time]
    set reads [hold_reads $first_sample $ramp_samples]
    set nominal [lmap read $reads {expr {$read - $read_delay}}]
    check_ready $time [measure::column $table ready] $reads $vdd ramp
    set transistors [measure::interpolate $time [measure::column $table diff] $reads]
    set levels [measure::interpolate $time [measure::column $table level] $nominal]

    # The clock source's falls are the model testbench's clock edges, so the
    # pin's lag behind them delays the model's clock, and the phases count
    # from the pin.
    set half [expr {$vdd / 2.0}]
    set clock [measure::column $table clock]
    set clock_delay [model::edge_delay $time $clock $half fall $nominal [expr {$period / 4}]]
    set falls [lmap edge $nominal {expr {$edge + $clock_delay}}]
    set sample_delay [model::edge_delay $time [measure::column $table ph1e] $half fall $falls [expr {$period / 4}]]
    set hold_delay [model::edge_delay $time [measure::column $table ph2] $half rise $falls [expr {$period / 4}]]
    measure::figure clock_delay_ns [expr {$clock_delay * 1e9}]
    measure::figure sample_delay_ns [expr {$sample_delay * 1e9}]
    measure::figure hold_delay_ns [expr {$hold_delay * 1e9}]

    # the transistors over the tone, the second half's reads moved on by its lead
    set nyquist_reads [hold_reads $nyquist_first $nyquist_holds]
    set nyquist_transistors {}
    foreach part {1 2} {
        set table [measure::read_table [file join $directory model_tone_$part.dat]]
        set time [measure::column $table time]
        set part_reads [hold_reads $nyquist_first $tone_holds]
        check_ready $time [measure::column $table ready] $part_reads $vdd "tone near Nyquist, part $part"
        lappend nyquist_transistors {*}[measure::interpolate $time [measure::column $table diff] $part_reads]
    }

    lappend parameters CLOCK_DELAY $clock_delay SAMPLE_DELAY $sample_delay HOLD_DELAY $hold_delay
    set file [open [file join $directory model_parameters.txt] w]
    foreach {key value} $parameters {
        puts $file "$key $value"
    }
    puts $file "FIRST_SAMPLE $first_sample\nKTC_NOISE $ktc_noise"
    foreach gain $hold_gains {
        puts $file "OTA_NOISE_G$gain [dict get $ota_noise $gain]"
    }
    close $file

    # The model's long tone at each gain, with its noise, runs in the
    # background beside the short runs below. The input's full scale is 1 V
    # over the gain, so that the output's is 1 V.
    set tones {}
    foreach gain $hold_gains name {tone tone_g2 tone_g4} {
        set tone [list {*}$parameters FIRST_SAMPLE $nyquist_first SAMPLES $tone_samples TONE 1 \
            FREQUENCY $frequency GAIN $gain AMPLITUDE [expr {0.5 / $gain}] STEP $tone_step \
            KTC_NOISE $ktc_noise SEED $seed]
        foreach other $hold_gains {
            lappend tone OTA_NOISE_G$other [dict get $ota_noise $other]
        }
        lappend tones [model::icarus_start $root $directory $name $tone]
    }

    # the model over the same ramp and tone at gain 1, noiseless as the transient is
    if {[catch {
        set ramp [list {*}$parameters FIRST_SAMPLE $first_sample SAMPLES $ramp_samples \
            RAMP_START $first_sample RAMP_END $last_sample]
        set nyquist [list {*}$parameters FIRST_SAMPLE $nyquist_first SAMPLES $nyquist_holds TONE 1 \
            FREQUENCY $frequency]
        set ramps [dict create 1 [model_run icarus_ramp $ramp $ramp_samples]]
        set nyquist_model [dict get [model_run icarus_nyquist $nyquist $nyquist_holds] held]
        foreach gain [lrange $hold_gains 1 end] {
            dict set ramps $gain [model_run icarus_ramp_g$gain \
                [list {*}$ramp GAIN $gain AMPLITUDE [expr {0.5 / $gain}]] $ramp_samples]
        }
    } message options]} {
        foreach run $tones {
            model::icarus_stop $run
        }
        return -options $options $message
    }
    set model [dict get $ramps 1 held]

    set report [open [file join $directory model_ramp.txt] w]
    puts $report "read level transistors model"
    foreach read $reads level $levels a $transistors b $model {
        puts $report [format "%.6e %.9e %.9e %.9e" $read $level $a $b]
    }
    close $report
    set report [open [file join $directory model_nyquist.txt] w]
    puts $report "read transistors model"
    foreach read $nyquist_reads a $nyquist_transistors b $nyquist_model {
        puts $report [format "%.6e %.9e %.9e" $read $a $b]
    }
    close $report

    measure::figure agree_mv [expr {[model::largest_difference $transistors $model] * 1e3}]
    set transistor_sndr [model::fit_sndr $nyquist_reads $nyquist_transistors $frequency]
    set model_sndr [model::fit_sndr $nyquist_reads $nyquist_model $frequency]
    measure::figure agree_tone_mv [expr {[model::largest_difference $nyquist_transistors $nyquist_model] * 1e3}]
    measure::figure tone_sndr_transistors_db $transistor_sndr
    measure::figure tone_sndr_model_db $model_sndr
    measure::figure tone_sndr_difference_db [expr {abs($transistor_sndr - $model_sndr)}]

    # the static gain error over the ramp, and the SNDR of the long tone, at each gain
    foreach gain $hold_gains {
        set table [dict get $ramps $gain]
        measure::figure static_error_pct_g$gain [model::gain_error [dict get $table level] [dict get $table held] $gain]
    }
    foreach run $tones figure {sndr_db sndr_gain2_db sndr_gain4_db} {
        measure::figure $figure [model::sndr [held_values [model::icarus_finish $run] $tone_samples] $tone_cycles]
    }
}

# read times of a run of holds, from the clock fall that starts the first
proc hold_reads {first count} {
    global period read_delay
    set reads {}
    for {set k 0} {$k < $count} {incr k} {
        lappend reads [expr {$first + $k * $period + $read_delay}]
    }
    return $reads
}

proc check_ready {time ready reads vdd what} {
    foreach level [measure::interpolate $time $ready $reads] read $reads {
        if {$level < $vdd / 2} {
            error "READY is low at [format %.4g $read] s in the transistor $what"
        }
    }
}

# the table of one Icarus run of the model, with one held value for each read
proc model_run {name parameters count} {
    global root directory
    set table [model::icarus $root $directory $name $parameters]
    held_values $table $count
    return $table
}

proc held_values {table count} {
    set held [dict get $table held]
    if {[llength $held] != $count} {
        error "the model gave [llength $held] held values for $count samples"
    }
    return $held
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
