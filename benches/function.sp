function: held value against input over full scale
.include $ROOT/benches/harness.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vpd pd 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)
vclock clock 0 pulse({vdd} 0 100n 100p 100p 99.9n 200n)

* 16 levels -0.5 + j/15 V in bit-reversed order of j, level k sampled from
* 2.4 + 0.2 k us and changed in the middle of the hold before
vlevel level 0 pwl(0 -0.500000
+ 2.55u -0.500000 2.5501u 0.033333
+ 2.75u 0.033333 2.7501u -0.233333
+ 2.95u -0.233333 2.9501u 0.300000
+ 3.15u 0.300000 3.1501u -0.366667
+ 3.35u -0.366667 3.3501u 0.166667
+ 3.55u 0.166667 3.5501u -0.100000
+ 3.75u -0.100000 3.7501u 0.433333
+ 3.95u 0.433333 3.9501u -0.433333
+ 4.15u -0.433333 4.1501u 0.100000
+ 4.35u 0.100000 4.3501u -0.166667
+ 4.55u -0.166667 4.5501u 0.366667
+ 4.75u 0.366667 4.7501u -0.300000
+ 4.95u -0.300000 4.9501u 0.233333
+ 5.15u 0.233333 5.1501u -0.033333
+ 5.35u -0.033333 5.3501u 0.500000)
binp inp_level 0 v = {vdd/2} + v(level)/2
binn inn_level 0 v = {vdd/2} - v(level)/2

xbench clock inp_level inn_level inp inn vcmi vcmo clk outp outn vddclk 0 environment
* gain 1, a fixed code
vgain1 gain1_level 0 0
vgain0 gain0_level 0 0
rgain1 gain1_level gain1 500
rgain0 gain0_level gain0 500
xdut vdd 0 inp inn outp outn vcmi vcmo clk pd ready gain1 gain0 sampler

* With a 2 ns largest step the tt run of commit 81605f9 stopped at 4.9 us on
* a time step too small at the input, and 1.9 ns gets past it.
.option method=gear reltol=1e-3
.control
save v(outp) v(outn) v(level) i(vdd)
tran 1n 5.6u 0 1.9n
let diff = v(outp) - v(outn)
let level = v(level)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata function.dat diff level supply
.endc
.end
