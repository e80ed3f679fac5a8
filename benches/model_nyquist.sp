model nyquist: held values of the whole circuit over a full-scale tone near Nyquist
.include $ROOT/benches/harness.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vpd pd 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)
vclock clock 0 pulse({vdd} 0 100n 100p 100p 99.9n 200n)

* the model's tone from time zero, which benches/model.tcl fills in
vlevel level 0 sin(0 0.5 @FREQUENCY@)
binp inp_level 0 v = {vdd/2} + v(level)/2
binn inn_level 0 v = {vdd/2} - v(level)/2

xbench clock inp_level inn_level inp inn vcmi vcmo clk outp outn vddclk 0 environment
* gain 1, a fixed code
vgain1 gain1_level 0 0
vgain0 gain0_level 0 0
rgain1 gain1_level gain1 500
rgain0 gain0_level gain0 500
xdut vdd 0 inp inn outp outn vcmi vcmo clk pd ready gain1 gain0 sampler

.option method=gear reltol=1e-3 trtol=3
.control
save v(outp) v(outn) v(ready)
tran 1n @STOP@ 0 2n
let diff = v(outp) - v(outn)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata model_nyquist.dat diff ready
.endc
.end
