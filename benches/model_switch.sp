model switch: on-resistance of the input and top-plate switches against level
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* Each switch has the swept level at one end and 1 mV less at the other.
* Its gates are the sampling cell's, at the rails. The input switch is the
* units' switches in parallel, which benches/model.tcl fills in.
vlevel level 0 0.6
@INPUT@
einput input_follow 0 level 0 1
vinput input_follow input_end 1m
xtop level top_end en enb vdd 0 tgate @TOP@
etop top_follow 0 level 0 1
vtop top_follow top_end 1m

* the sampling capacitor, its units in parallel at their own size, for its
* value at the corner
vplate plate 0 dc 0 ac 1
@CAPACITOR@

.control
dc vlevel 0.2 1.0 0.005
let level = v(level)
let input_ohms = 1m / abs(i(vinput))
let top_ohms = 1m / abs(i(vtop))
set wr_singlescale
set wr_vecnames
wrdata model_switch.dat level input_ohms top_ohms
ac lin 1 1meg 1meg
let sampling_farads = -imag(i(vplate))/(2*pi*1e6)
print sampling_farads
.endc
.end
