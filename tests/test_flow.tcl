source [file join $root flow flow.tcl]

# detailed-route DRC reports

test flow_drc_known_report {
    # the router's report after its first iteration on this design: two
    # kinds, five violations
    same [flow::drc_count [read_case flow_drc_5.rpt]] 5
}

test flow_drc_empty_report_is_clean {
    same [flow::drc_count ""] 0
    same [flow::drc_count "\n\n"] 0
}

test flow_drc_truncated_report_fails {
    set lines [split [string trimright [read_case flow_drc_5.rpt]] \n]
    fails {flow::drc_count [join [lrange $lines 0 end-1] \n]} "*without its bbox*"
    fails {flow::drc_count [join [lrange $lines 0 1] \n]} "*without its bbox*"
}

test flow_drc_garbled_report_fails {
    fails {flow::drc_count "Segmentation fault\n"} "*unexpected line*"
    fails {flow::drc_count "\tbbox = (1, 2) - (3, 4) on Layer Metal2\n"} "*unexpected line*"
    fails {flow::drc_count "violation type:\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\n"} "*unexpected line*"
    set text [string map {"on Layer" "at"} [read_case flow_drc_5.rpt]]
    fails {flow::drc_count $text} "*without its bbox*"
}

test flow_missing_report_fails {
    fails {slurp [file join $cases no_such_5_route_drc.rpt]} "*missing*"
}

# figures of the timing session

set names {setup_slow setup_fast hold_slow hold_fast antenna unrouted}

test flow_figures_known_log {
    set figures [flow::figures [read_case flow_timing.log] $names]
    near [dict get $figures setup_slow] 19.4013 1e-4
    near [dict get $figures setup_fast] 19.7565 1e-4
    near [dict get $figures hold_slow] 0.36970 1e-5
    near [dict get $figures hold_fast] 0.12658 1e-5
    same [dict get $figures antenna] 0
    same [dict get $figures unrouted] 0
}

test flow_figures_missing_one_fails {
    set text [regsub -line {^flow_figure hold_fast .*$} [read_case flow_timing.log] ""]
    fails {flow::figures $text $names} "*no figure hold_fast*"
    fails {flow::figures "" $names} "*no figure*"
}

test flow_figures_twice_fails {
    set text "[read_case flow_timing.log]\nflow_figure antenna 3\n"
    fails {flow::figures $text $names} "*printed twice*"
}

test flow_figures_not_a_number_fails {
    set text [regsub -line {^flow_figure unrouted .*$} [read_case flow_timing.log] "flow_figure unrouted"]
    fails {flow::figures $text $names} "*not a number*"
    set text [regsub -line {^flow_figure setup_slow .*$} [read_case flow_timing.log] "flow_figure setup_slow abc"]
    fails {flow::figures $text $names} "*not a number*"
}

test flow_figures_unconstrained_slack_fails {
    # OpenSTA's worst slack with no constrained path is its infinity
    set text [regsub -line {^flow_figure hold_slow .*$} [read_case flow_timing.log] "flow_figure hold_slow 1.0000000150474662e+30"]
    fails {flow::figures $text $names} "*not a number*"
}

test flow_figures_unknown_name_fails {
    fails {flow::figures "[read_case flow_timing.log]\nflow_figure setup_typ 1.0\n" $names} "*unknown figure*"
}

# worst of the corners

test flow_worst_either_order {
    same [flow::worst {0.37 0.13}] 0.13
    same [flow::worst {0.13 0.37}] 0.13
    same [flow::worst {-0.5 2.0}] -0.5
    same [flow::worst {2.0 -0.5}] -0.5
}

test flow_worst_of_nothing_fails {
    fails {flow::worst {}} "*no slack*"
}
