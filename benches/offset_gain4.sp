offset at gain 4: held output with zero differential input, GAIN = 10 from the start
.include $ROOT/benches/harness.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vpd pd 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)
vclock clock 0 pulse({vdd} 0 100n 100p 100p 99.9n 200n)
vinp inp_level 0 {vdd/2}
vinn inn_level 0 {vdd/2}

xbench clock inp_level inn_level inp inn vcmi vcmo clk outp outn vddclk 0 environment
* gain 4, loaded by the first clock edge after the release
vgain1 gain1_level 0 {vdd}
vgain0 gain0_level 0 0
rgain1 gain1_level gain1 500
rgain0 gain0_level gain0 500
* pads on the inputs as in the offset bench
cpadp inp 0 100f
cpadn inn 0 100f
xdut vdd 0 inp inn outp outn vcmi vcmo clk pd ready gain1 gain0 sampler

* The offset is read at the end of the hold that ends at 1.8 us, the second
* after READY, as in the offset bench. Two mismatch samples at tt_1v20_27c
* held the same differential output there as two and four holds later
* within 25 uV.
.option method=gear reltol=1e-3
.control
save v(outp) v(outn) v(ready)
tran 1n 1.8u 0 1.9n
meas tran held_p find v(outp) at=1.795u
meas tran held_n find v(outn) at=1.795u
meas tran ready_v find v(ready) at=1.795u
let offset_mv = (held_p - held_n) * 1e3
print offset_mv
.endc
.end
