offset: held output with zero differential input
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
* gain 1, a fixed code
vgain1 gain1_level 0 0
vgain0 gain0_level 0 0
rgain1 gain1_level gain1 500
rgain0 gain0_level gain0 500
* Each input has 100 fF of pad capacitance, a workaround: gain-4 sample 99
* stopped on a time step too small at the CLK source's breakpoint at 1.1 us
* without it and ran through with it, while samples 10054 and 10123 still
* stop there (the note on bench run time gives the cause).
cpadp inp 0 100f
cpadn inn 0 100f
xdut vdd 0 inp inn outp outn vcmi vcmo clk pd ready gain1 gain0 sampler

* The offset is read at the end of the hold that ends at 1.8 us, the second
* after READY. Four mismatch samples at tt_1v20_27c held the same
* differential output there as four holds later within 10 uV.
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
