# the caller sets folder, where both layouts are written

# Metal2 0.5 wide at 0.23, Metal1 0.4 wide at 0.23, and an N+ strip whose
# far end is 25 um from the tie
load rules_fail
box 0um 0um 5um 0.5um
paint metal2
box 0um 0.73um 5um 0.93um
paint metal2
box 0um 10um 5um 10.4um
paint metal1
box 0um 10.63um 5um 10.83um
paint metal1
box 0um 20um 10um 22um
paint ndiff
box 25um 20um 27um 22um
paint ptap
gds write [file join $folder rules_fail.gds]

# the same with Metal2 at 0.24 and the tie 12 um from the far end
load rules_pass
box 0um 0um 5um 0.5um
paint metal2
box 0um 0.74um 5um 0.94um
paint metal2
box 0um 10um 5um 10.4um
paint metal1
box 0um 10.63um 5um 10.83um
paint metal1
box 0um 20um 10um 22um
paint ndiff
box 12um 20um 14um 22um
paint ptap
gds write [file join $folder rules_pass.gds]

quit -noprompt
