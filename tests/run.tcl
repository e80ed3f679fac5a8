set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set passed 0
set failed 0

proc record {file name outcome message} {
    global passed failed
    if {$outcome eq "pass"} {
        incr passed
        puts "pass  $file $name"
    } else {
        incr failed
        puts "FAIL  $file $name: $message"
    }
}

# Each file runs in its own interpreter, so that no case sees another
# file's procedures or variables.
foreach path [lsort [glob -nocomplain -directory $tests test_*.tcl]] {
    set file [file tail $path]
    set child [interp create]
    $child eval [list set root $root]
    $child eval [list set cases [file join $tests cases]]
    $child alias record record $file
    $child eval {
        proc test {name body} {
            if {[catch {uplevel #0 $body} message]} {
                record $name fail $message
            } else {
                record $name pass {}
            }
        }

        proc near {actual expected tolerance} {
            if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
                error "got [list $actual], expected $expected +/- $tolerance"
            }
        }

        proc same {actual expected} {
            if {$actual ne $expected} {
                error "got [list $actual], expected [list $expected]"
            }
        }

        proc read_case {name} {
            global cases
            set channel [open [file join $cases $name] r]
            set text [read $channel]
            close $channel
            return $text
        }

        proc fails {script {pattern *}} {
            if {![catch {uplevel 1 $script} message]} {
                error "no error from: [string trim $script]"
            }
            if {![string match -nocase $pattern $message]} {
                error "error [list $message] does not match [list $pattern]"
            }
        }
    }
    if {[catch {$child eval [list source $path]} message]} {
        record $file (file) fail $message
    }
    interp delete $child
}

puts "$passed passed, $failed failed"
if {$passed + $failed == 0} {
    exit 2
}
exit [expr {$failed > 0}]
