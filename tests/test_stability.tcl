source [file join $root benches stability.tcl]

set template [read_case stability_template.sp]

# gain settings of the frozen hold

test stability_gain_one_leaves_every_unit_flipped {
    set text [stability::gain_text $template 1]
    same [regexp {alter} $text] 0
    same [regexp {wrdata stability_loop_g1\.dat } $text] 1
}

test stability_gain_two_opens_u2_and_u3 {
    set text [stability::gain_text $template 2]
    same [regexp -all -line {^alter vfb23 dc=0$} $text] 1
    same [regexp {vfb1 } $text] 0
    same [regexp {wrdata stability_loop_g2\.dat } $text] 1
}

test stability_gain_four_opens_u1_to_u3 {
    set text [stability::gain_text $template 4]
    same [regexp -all -line {^alter vfb1 dc=0$} $text] 1
    same [regexp -all -line {^alter vfb23 dc=0$} $text] 1
    same [regexp {wrdata stability_loop_g4\.dat } $text] 1
    # the setting comes before the operating point
    if {[string first "alter vfb23" $text] > [string first "\nop\n" $text]} {
        error "the gain is set after the operating point"
    }
}

test stability_unknown_gain_fails {
    fails {stability::gain_text $template 3} "*no setting for gain 3*"
    fails {stability::gain_text $template {}} "*no setting for gain*"
}

test stability_template_without_keys_fails {
    fails {stability::gain_text [string map {@GAIN@ {}} $template] 2} "*no @GAIN@*"
    fails {stability::gain_text [string map {@LOOP_DATA@ loop.dat} $template] 2} "*no @LOOP_DATA@*"
    fails {stability::gain_text "" 1} "*no @GAIN@*"
}

test stability_real_template_has_keys {
    set channel [open [file join $root benches stability.sp]]
    set text [stability::gain_text [read $channel] 4]
    close $channel
    same [regexp -all -line {^alter vfb(1|23) dc=0$} $text] 2
}
