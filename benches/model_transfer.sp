model transfer: OTA output current against differential input, outputs held at VCMO
.include $ROOT/benches/harness.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vpd pd 0 0

* clocks static in hold, reset released
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

vcmi_level cmi_level 0 0.56
xcmi cmi_level cmi 0 reference
vcmo_level cmo_level 0 {vdd/2}
xcmo cmo_level cmo 0 reference

xbias vdd 0 en enb vbp vbn vbpc vbnc vbcm bias
xcore vdd 0 inp inn outp outn vbp vbn vbpc vbnc cmo vbcm vcmfb ph1 ph1b ph2 ph2b rst rstb pd ota_cmfb

* outputs held at VCMO and the sink gates at the CMFB's reference, as in a
* settled hold with no common-mode error
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
evcmfb vcmfb 0 vbcm 0 1

* differential input about VCMI
vdiff diff 0 0
einp inp cmi diff 0 0.5
einn inn cmi diff 0 -0.5

.control
dc vdiff -0.3 0.3 0.002
let input = v(diff)
let output = (i(voutn) - i(voutp)) / 2
set wr_singlescale
set wr_vecnames
wrdata model_transfer.dat input output
.endc
.end
