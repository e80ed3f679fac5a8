source [file join $root benches logic.tcl]

set failure_line $logic::failure_line
set unknown_line $logic::unknown_line

# closing counts

test logic_count_known_outputs {
    same [logic::count [read_case logic_bench_clean.log] failures $failure_line] 0
    same [logic::count [read_case logic_bench_failing.log] failures $failure_line] 3
    same [logic::count [read_case reset_bench_clean.log] reset_unknowns $unknown_line] 0
    same [logic::count [read_case reset_bench_unknown.log] reset_unknowns $unknown_line] 2
}

test logic_count_missing_line_fails {
    set text [regsub -line {^failures = .*$} [read_case logic_bench_failing.log] ""]
    fails {logic::count $text failures $failure_line} "*no line failures*"
    fails {logic::count "" failures $failure_line} "*no line failures*"
    fails {logic::count [read_case logic_bench_clean.log] reset_unknowns $unknown_line} "*unparsed line*"
}

test logic_count_repeated_line_fails {
    set text "[read_case logic_bench_clean.log]failures = 0\n"
    fails {logic::count $text failures $failure_line} "*printed twice*"
    set text "[read_case reset_bench_unknown.log]reset_unknowns = 2\n"
    fails {logic::count $text reset_unknowns $unknown_line} "*printed twice*"
}

test logic_count_garbled_line_fails {
    foreach value {x -1 1.5 {3 more} 03} {
        fails {logic::count "failures = $value\n" failures $failure_line} "*not a count*"
    }
    fails {logic::count "failures = \n" failures $failure_line} "*unparsed line*"
    fails {logic::count "failures: 0\n" failures $failure_line} "*unparsed line*"
    fails {logic::count "Segmentation fault\nfailures = 0\n" failures $failure_line} "*unparsed line*"
    fails {logic::count "FAIL wake_after_rise: READY is 0\nfailures = 1\n" failures $failure_line} "*unparsed line*"
    set text "[read_case logic_bench_clean.log]FAIL late at 5.000 ns: READY is 0, expected 1\n"
    fails {logic::count $text failures $failure_line} "*after failures*"
}

test logic_count_disagrees_with_its_lines_fails {
    set text [string map {"failures = 3" "failures = 2"} [read_case logic_bench_failing.log]]
    fails {logic::count $text failures $failure_line} "*but 3 lines*"
    set text [string map {"reset_unknowns = 2" "reset_unknowns = 3"} [read_case reset_bench_unknown.log]]
    fails {logic::count $text reset_unknowns $unknown_line} "*but 2 lines*"
    fails {logic::count "failures = 1\n" failures $failure_line} "*but 0 lines*"
}

# compile and run

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_test_[pid]]

test logic_compile_error_fails {
    fails {logic::simulate [file join $scratch syntax] broken {tests/cases/logic_syntax_error.sv}} \
        "*iverilog failed*"
}

test logic_simulation_error_fails {
    fails {logic::simulate [file join $scratch fatal] stops {tests/cases/logic_fatal.sv}} "*vvp stops failed*"
}

test logic_early_stop_fails {
    set text [logic::simulate [file join $scratch early] early {tests/cases/logic_early_finish.sv}]
    fails {logic::count $text failures $failure_line} "*no line failures*"
}

test logic_missing_source_fails {
    fails {logic::simulate [file join $scratch missing] logic_bench {benches/no_such_bench.sv}} \
        "*iverilog failed*"
}

file delete -force $scratch
