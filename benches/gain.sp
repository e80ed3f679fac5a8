gain: held levels at gains 2 and 4, a step in hold at gain 4 and two changes of gain
.include $ROOT/benches/harness.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vpd pd 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)

* The hold of the sample taken at 5 us is stretched to 0.3 us to give its
* final value.
vpulse clock_pulse 0 pulse({vdd} 0 100n 100p 100p 99.9n 200n)
bclock clock 0 v = (time > 5.15u && time < 5.35u) ? 0 : v(clock_pulse)

* Gain 2 from power-down, gain 4 from the middle of the hold at 3.15 us,
* gain 1 at 5.55 us and gain 2 again at 6.15 us, each change in the middle
* of a hold. GAIN1 and GAIN0 come through 500 Ohm.
vgain1 gain1_level 0 pwl(0 0 3.15u 0 3.1501u {vdd} 5.55u {vdd} 5.5501u 0)
vgain0 gain0_level 0 pwl(0 {vdd} 3.15u {vdd} 3.1501u 0 6.15u 0 6.1501u {vdd})
rgain1 gain1_level gain1 500
rgain0 gain0_level gain0 500

* Differential input, changed in the middle of the hold before each sample.
* From 1.6 us, eight levels at gain 2 and eight at gain 4, each output
* -0.5 + j/7 V for j in bit-reversed order; then -FS and +FS at gain 4 for
* the step, -0.4 V out at gain 4, and 0.4 V and -0.4 V out three times each
* after the changes to gains 1 and 2.
vlevel level 0 pwl(0 -0.25
+ 1.75u -0.25 1.7501u 0.0357143
+ 1.95u 0.0357143 1.9501u -0.107143
+ 2.15u -0.107143 2.1501u 0.178571
+ 2.35u 0.178571 2.3501u -0.178571
+ 2.55u -0.178571 2.5501u 0.107143
+ 2.75u 0.107143 2.7501u -0.0357143
+ 2.95u -0.0357143 2.9501u 0.25
+ 3.15u 0.25 3.1501u -0.125
+ 3.35u -0.125 3.3501u 0.0178571
+ 3.55u 0.0178571 3.5501u -0.0535714
+ 3.75u -0.0535714 3.7501u 0.0892857
+ 3.95u 0.0892857 3.9501u -0.0892857
+ 4.15u -0.0892857 4.1501u 0.0535714
+ 4.35u 0.0535714 4.3501u -0.0178571
+ 4.55u -0.0178571 4.5501u 0.125
+ 4.75u 0.125 4.7501u -0.125
+ 4.95u -0.125 4.9501u 0.125
+ 5.25u 0.125 5.2501u -0.1
+ 5.55u -0.1 5.5501u 0.4
+ 6.15u 0.4 6.1501u -0.2)
binp inp_level 0 v = {vdd/2} + v(level)/2
binn inn_level 0 v = {vdd/2} - v(level)/2

xbench clock inp_level inn_level inp inn vcmi vcmo clk outp outn vddclk 0 environment
xdut vdd 0 inp inn outp outn vcmi vcmo clk pd ready gain1 gain0 sampler

.option method=gear reltol=1e-3
.control
save v(outp) v(outn) v(level) v(ready) v(xdut.ph2) v(xdut.fb1) v(xdut.fb23) i(vdd)
tran 1n 6.8u 0 2n
let diff = v(outp) - v(outn)
let level = v(level)
let ready = v(ready)
let ph2 = v(xdut.ph2)
let fb1 = v(xdut.fb1)
let fb23 = v(xdut.fb23)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata gain.dat diff level ready ph2 fb1 fb23 supply
.endc
.end
