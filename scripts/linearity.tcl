set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts dtmos.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts bench.tcl]

set codes 1024
set period 200e-9
set lsb [expr {1.0 / 1024}]

# Each corner's model bench run left the parameters it took from its block
# runs; the model takes them over a ramp of one sample per code, noiseless so
# that the static linearity stands alone.
proc main {runs} {
    global root codes period lsb
    set folders [lsort [glob -nocomplain -type d -directory [file join $runs spec model] *]]
    if {[llength $folders] == 0} {
        error "no model bench runs under $runs"
    }
    puts [format "%-14s %10s %12s %12s" corner inl_lsb gain_error_pct offset_mv]
    foreach folder $folders {
        set parameters {}
        foreach line [split [string trim [slurp [file join $folder model_parameters.txt]]] \n] {
            lassign $line key value
            if {$key ne "KTC_NOISE" && ![string match OTA_NOISE_G* $key]} {
                lappend parameters $key $value
            }
        }
        set first [dict get $parameters FIRST_SAMPLE]
        lappend parameters SAMPLES $codes RAMP_START $first RAMP_END [expr {$first + ($codes - 1) * $period}]
        set table [model::icarus $root $folder linearity $parameters]
        set levels [measure::column $table level]
        set held [measure::column $table held]
        lassign [measure::line_fit $levels $held] gain offset
        puts [format "%-14s %10.3f %12.3f %12.3f" [file tail $folder] \
            [expr {[measure::inl $levels $held] / $lsb}] [expr {($gain - 1) * 100}] [expr {$offset * 1e3}]]
    }
}

script_main linearity {main [lindex $argv 0]}
