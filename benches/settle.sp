settle: loaded -FS to +FS step in hold
.include $ROOT/benches/harness.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vpd pd 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)

* The second test hold is stretched to 1 us to give the final value.
vpulse clock_pulse 0 pulse({vdd} 0 100n 100p 100p 99.9n 200n)
bclock clock 0 v = time < 2.7u ? v(clock_pulse) : 0

* -FS sampled 2.4 to 2.5 us and held into the ADC load, +FS sampled 2.6 to 2.7 us
vlevel level 0 pwl(0 -0.5 2.55u -0.5 2.5501u 0.5)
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
tran 0.5n 3.7u 0 0.5n
let diff = v(outp) - v(outn)
let ph2 = v(xdut.ph2)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata settle.dat diff ph2 ready
.endc
.end
