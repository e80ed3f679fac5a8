wakeup: release to ready, power-down current and state
.include $ROOT/benches/harness.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

* The first run releases just after a rising CLK edge, powers down again from
* active, and releases a second time just before a rising edge. The other runs
* release in the middle of ph1 and just after a falling edge.
.param release=405n second_pd=2.41u second_release=3.395u
vdd vdd 0 {vdd}
vddclk vddclk 0 {vdd}
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+0.1n} 0 {second_pd} 0 {second_pd+0.1n} {vdd}
+ {second_release} {vdd} {second_release+0.1n} 0)
vclock clock 0 pulse({vdd} 0 100n 100p 100p 99.9n 200n)
vinp inp_level 0 {vdd/2+0.2}
vinn inn_level 0 {vdd/2-0.2}

xbench clock inp_level inn_level inp inn vcmi vcmo clk outp outn vddclk 0 environment
* gain 1, a fixed code
vgain1 gain1_level 0 0
vgain0 gain0_level 0 0
rgain1 gain1_level gain1 500
rgain0 gain0_level gain0 500
xdut vdd 0 inp inn outp outn vcmi vcmo clk pd ready gain1 gain0 sampler

.option method=gear reltol=1e-3
.control
save v(outp) v(outn) v(ready) v(pd) v(xdut.ph2) v(xdut.sump) v(xdut.sumn) v(vcmi) v(vcmo) i(vdd)
set wr_singlescale
set wr_vecnames

tran 1n 5.2u 0 2n
let diff = v(outp) - v(outn)
let supply = -i(vdd)
let sump_offset = v(xdut.sump) - v(vcmi)
let sumn_offset = v(xdut.sumn) - v(vcmi)
let outp_offset = v(outp) - v(vcmo)
let outn_offset = v(outn) - v(vcmo)
wrdata wakeup_after_rise.dat diff v(ready) v(pd) v(xdut.ph2) supply sump_offset sumn_offset outp_offset outn_offset

alterparam release=450n
alterparam second_pd=10u
alterparam second_release=11u
reset
tran 1n 2.4u 0 2n
let diff = v(outp) - v(outn)
wrdata wakeup_mid_ph1.dat diff v(ready) v(pd) v(xdut.ph2)

alterparam release=505n
reset
tran 1n 2.5u 0 2n
let diff = v(outp) - v(outn)
wrdata wakeup_after_fall.dat diff v(ready) v(pd) v(xdut.ph2)
.endc
.end
