proc slurp {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc simulate {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed ($message), see $log"
    }
    set text [slurp $log]
    foreach pattern {{(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)simulation interrupted} {(?im)^\s*error}} {
        if {[regexp -- $pattern $text line]} {
            error "ngspice reports [list [string trim $line]], see $log"
        }
    }
}
