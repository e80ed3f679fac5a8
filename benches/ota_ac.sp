* ota_ac: differential DC gain of the OTA core with its bias, outputs at VCMO
.include $ROOT/benches/harness.spice
.param vdiff=0

* supplies kept apart so that the OTA and bias currents can be read
vcore vdd_core 0 {vdd}
vbias vdd_bias 0 {vdd}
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

* references
vcmi_level cmi_level 0 0.56
xcmi cmi_level cmi 0 reference
vcmo_level cmo_level 0 {vdd/2}
xcmo cmo_level cmo 0 reference

xbias vdd_bias 0 en enb vbp vbn vbpc vbnc vbcm bias
xcore vdd_core 0 inp inn outp outn vbp vbn vbpc vbnc cmo vbcm vcmfb ph1 ph1b ph2 ph2b rst rstb pd ota_cmfb

* hold load, 1.75 pF per side
xloadp outp 0 cap_cmim w=34.18u l=34.18u m=1
xloadn outn 0 cap_cmim w=34.18u l=34.18u m=1

* inputs at VCMI through 500 Ohm, with the servo's offset and the ac drive
eservop inp_drive cmi servo 0 0.5
eservon inn_drive cmi servo 0 -0.5
vacp inp_ac inp_drive dc 0 ac 0.5
vacn inn_ac inn_drive dc 0 ac -0.5
rsourcep inp_ac inp 500
rsourcen inn_ac inn 500

* DC-only servos: the offset one through a 1e6 s low-pass, the common-mode one through 1e8 H
berror error 0 v={v(outn) - v(outp) + vdiff}
rservo error servo 1
cservo servo 0 1e6
bcommon common 0 v={v(vbcm) + 10*((v(outp) + v(outn))/2 - v(cmo))}
lcommon common vcmfb 1e8

* Without a Newton solution ngspice falls back to a transient operating
* point, which leaves the servos open; such a point gives no figure. The
* nodeset lets Newton find the edge point at ss, -40 C, and for the core at
* 300 uA the bias lines and VCMFB need a start near their tt values as well.
.nodeset v(outp)={vdd/2+vdiff/2} v(outn)={vdd/2-vdiff/2} v(inp)=0.56 v(inn)=0.56
.nodeset v(vbp)={vdd-0.42} v(vbn)=0.3 v(vbpc)={vdd-0.45} v(vbnc)=0.43 v(vbcm)=0.31 v(vcmfb)=0.31
* With the upper fold clamps, Newton at ff_1v26_85c settled on a second
* solution with both upper fold nodes near 0.1 V and VCMFB below VSS, so the
* upper fold nodes start high too, under their schematic and extracted names.
* A nodeset on a missing node must have a plain number, or ngspice stops.
.nodeset v(xcore.xota.fold_high_p)=1.0 v(xcore.xota.fold_high_n)=1.0 v(xcore.xota_fold_high_p)=1.0 v(xcore.xota_fold_high_n)=1.0

.control
op
let op_error_mv = 1e3*(abs(v(vcmfb) - v(common)) + abs(v(servo) - v(error)))
if op_error_mv > 1
  echo ota_ac: the operating point misses the servoed one and gives no figure
  quit
end
let iota_ua = -i(vcore)*1e6
let ibias_ua = -i(vbias)*1e6
let vcmfb_offset_mv = (v(vcmfb) - v(vbcm))*1e3
print iota_ua ibias_ua vcmfb_offset_mv
ac dec 20 1 1e10
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let gain = vdb(vd) - vdb(vi)
meas ac gain_db find gain at=10
meas ac gbw_hz when gain=0
alterparam vdiff=0.5
reset
op
let op_error_mv = 1e3*(abs(v(vcmfb) - v(common)) + abs(v(servo) - v(error)))
if op_error_mv > 1
  echo ota_ac: the operating point misses the servoed one and gives no figure
  quit
end
ac dec 20 1 1e10
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let gain = vdb(vd) - vdb(vi)
meas ac gain_edge_db find gain at=10
.endc
.end
