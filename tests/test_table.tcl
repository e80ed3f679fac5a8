source [file join $root scripts measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_table_[pid]]
file mkdir $scratch

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the reader against ngspice's own wrdata output
# The deck steps 1 V through a 100 ps ramp into 1 kOhm and 1 pF. After the
# ramp the output is 1 - k exp(-(t - 1 ns)/1 ns) with k = 10 (exp(0.1) - 1).
set here [pwd]
file copy -force [file join $cases rc_step.sp] $scratch
cd $scratch
set ran [catch {exec ngspice -b rc_step.sp > rc_step.log 2>@1} message]
cd $here
set rc_path [file join $scratch rc_step.txt]
set k [expr {10 * (exp(0.1) - 1)}]

test ngspice_run {
    if {$ran} {
        error "ngspice failed: $message"
    }
}

test ngspice_columns {
    set table [measure::read_table $rc_path]
    same [dict keys $table] {time v(in) v(OUT) i(vin)}
    set time [measure::column $table time]
    near [lindex $time 0] 0 0
    near [lindex $time end] 12e-9 1e-15
    same [llength [measure::column $table v(out)]] [llength $time]
}

test ngspice_name_spellings {
    set table [measure::read_table $rc_path]
    set output [measure::column $table v(OUT)]
    same [measure::column $table out] $output
    same [measure::column $table V(out)] $output
    same [measure::column $table vin#branch] [measure::column $table i(vin)]
    fails {measure::column $table v(missing)} "no column*"
    fails {measure::column $table in2} "no column*"
}

test ngspice_rc_values {
    set table [measure::read_table $rc_path]
    set time [measure::column $table time]
    set output [measure::column $table v(out)]
    near [measure::interpolate $time $output 4e-9] [expr {1 - $k * exp(-3)}] 1e-4
    near [measure::crossings $time $output 0.5 rise] [expr {1e-9 + 1e-9 * log(2 * $k)}] 2e-12
    near [measure::settle_time $time $output 1.0 0.01 1e-9] [expr {1e-9 * log(100 * $k)}] 5e-12
}

test ngspice_supply_current_sign {
    set table [measure::read_table $rc_path]
    set time [measure::column $table time]
    set current [measure::column $table i(vin)]
    near [measure::interpolate $time $current 1.5e-9] [expr {-$k * exp(-0.5) * 1e-3}] 1e-6
}

# hand-made tables
test table_small {
    set path [write_case small.txt " time v(a) v(xdut.outp)\n 0 1 -2\n 1e-9 2.5e+00 -3\n"]
    set table [measure::read_table $path]
    same [measure::column $table a] {1 2.5e+00}
    same [measure::column $table xdut.outp] {-2 -3}
    same [measure::column $table V(XDUT.OUTP)] {-2 -3}
}

test table_missing_file {
    fails {measure::read_table [file join $scratch none.txt]} "no table*"
}

test table_empty {
    fails {measure::read_table [write_case empty.txt ""]} "*no header*"
    fails {measure::read_table [write_case blank.txt "\n  \n"]} "*no header*"
}

test table_header_only {
    fails {measure::read_table [write_case header.txt " time v(a)\n"]} "*no header and rows*"
}

test table_without_names {
    fails {measure::read_table [write_case numbers.txt " 0 1\n 1 2\n"]} "*wr_vecnames*"
}

test table_short_row {
    fails {measure::read_table [write_case short.txt " time v(a)\n 0 1\n 1e-9\n"]} "*line 3 has 1 values*"
}

test table_long_row {
    fails {measure::read_table [write_case long.txt " time v(a)\n 0 1 2\n"]} "*line 2 has 3 values*"
}

test table_text_token {
    fails {measure::read_table [write_case text.txt " time v(a)\n 0 1\n 1e-9 abc\n"]} "*line 3*not a number*"
}

test table_broken_number {
    fails {measure::read_table [write_case broken.txt " time v(a)\n 0 1.2.3\n"]} "*line 2*"
}

test table_nan {
    fails {measure::read_table [write_case nan.txt " time v(a)\n 0 1\n 1e-9 nan\n"]} "*line 3*"
    fails {measure::read_table [write_case nan2.txt " time v(a)\n 0 -nan\n"]} "*line 2*"
}

test table_infinite {
    fails {measure::read_table [write_case inf.txt " time v(a)\n 0 inf\n"]} "*line 2*"
    fails {measure::read_table [write_case huge.txt " time v(a)\n 0 1e999\n"]} "*line 2*not a finite*"
}

test table_repeated_column {
    set text " frequency v(out) v(out)\n 1e6 0.9 -0.1\n"
    fails {measure::read_table [write_case complex.txt $text]} "*repeated*"
}

test table_unsorted_scales {
    set text " time v(a) time v(b)\n 0 1 0 2\n"
    fails {measure::read_table [write_case scales.txt $text]} "*repeated*"
}

test table_ambiguous_name {
    set table [measure::read_table [write_case twice.txt " time out v(out)\n 0 1 2\n"]]
    same [measure::column $table out] 1
    same [measure::column $table v(out)] 2
    fails {measure::column $table V(OUT)} "*ambiguous*"
}

file delete -force $scratch
