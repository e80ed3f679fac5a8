model circuit: held values of the whole circuit over a full-scale tone near Nyquist or a slow full-scale ramp
.include $ROOT/benches/harness.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vpd pd 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)
vclock clock 0 pulse({vdd} 0 100n 100p 100p 99.9n 200n)

* The model's tone from time zero, or from a later instant by its phase,
* until the switch, then -FS, rising from the ramp's first sample to +FS at
* its last. benches/model.tcl fills in the times, with the switch at the end
* of a tone's run or at zero for the ramp's.
vtone tone 0 sin(0 0.5 @FREQUENCY@ 0 0 @PHASE@)
vramp ramp 0 pwl(0 -0.5 @FIRST@ -0.5 @LAST@ 0.5)
blevel level 0 v = time < @SWITCH@ ? v(tone) : v(ramp)
binp inp_level 0 v = {vdd/2} + v(level)/2
binn inn_level 0 v = {vdd/2} - v(level)/2

xbench clock inp_level inn_level inp inn vcmi vcmo clk outp outn vddclk 0 environment
* gain 1, a fixed code
vgain1 gain1_level 0 0
vgain0 gain0_level 0 0
rgain1 gain1_level gain1 500
rgain0 gain0_level gain0 500
xdut vdd 0 inp inn outp outn vcmi vcmo clk pd ready gain1 gain0 sampler

* Reltol 1e-3 with the default trtol moved the phases' edges by up to 50 ps
* against reltol 1e-4, and the tone's held values with them, so the
* truncation error is held tighter.
.option method=gear reltol=1e-3 trtol=3
.control
save v(outp) v(outn) v(level) v(ready) v(clk) v(xdut.ph1e) v(xdut.ph2)
tran 1n @STOP@ 0 2n
let diff = v(outp) - v(outn)
let level = v(level)
let ready = v(ready)
let clock = v(clk)
let ph1e = v(xdut.ph1e)
let ph2 = v(xdut.ph2)
set wr_singlescale
set wr_vecnames
wrdata @OUTPUT@ diff level ready clock ph1e ph2
.endc
.end
