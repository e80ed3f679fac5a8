settle: loaded -FS to +FS step in hold
.include $ROOT/benches/harness.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vpd pd 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)

* The second test hold is stretched to 1 us to give the final value.
vpulse clock_pulse 0 pulse({vdd} 0 100n 100p 100p 99.9n 200n)
bclock clock 0 v = time < 1.9u ? v(clock_pulse) : 0

* -FS sampled 1.6 to 1.7 us, the first sample after READY, and held into the
* ADC load, +FS sampled 1.8 to 1.9 us
vlevel level 0 pwl(0 -0.5 1.75u -0.5 1.7501u 0.5)
binp inp_level 0 v = {vdd/2} + v(level)/2
binn inn_level 0 v = {vdd/2} - v(level)/2

xbench clock inp_level inn_level inp inn vcmi vcmo clk outp outn vddclk 0 environment
* gain 1, a fixed code
vgain1 gain1_level 0 0
vgain0 gain0_level 0 0
rgain1 gain1_level gain1 500
rgain0 gain0_level gain0 500
xdut vdd 0 inp inn outp outn vcmi vcmo clk pd ready gain1 gain0 sampler

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(xdut.ph2) v(ready)
tran 0.5n 2.9u 0 0.5n
let diff = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata settle.dat diff ph2 ready
.endc
.end
