* bias_start: bias current settling after enable, with the OTA core as its load
.include $ROOT/benches/harness.spice

vcore vdd_core 0 {vdd}
vbias vdd_bias 0 {vdd}

* enable rises at 1 us, after a time in power-down, with PD as its complement
ven en 0 pwl(0 0 1u 0 1.0001u {vdd})
venb enb 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)

* the clock rests in ph1 and the CMFB stays in reset over the run
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0

vcmi_level cmi_level 0 0.56
xcmi cmi_level cmi 0 reference
vcmo_level cmo_level 0 {vdd/2}
xcmo cmo_level cmo 0 reference
rsourcep cmi inp 500
rsourcen cmi inn 500

xbias vdd_bias 0 en enb vbp vbn vbpc vbnc vbcm bias
xcore vdd_core 0 inp inn outp outn vbp vbn vbpc vbnc cmo vbcm vcmfb ph1 ph1b ph2 ph2b rst rstb pd ota_cmfb
xloadp outp 0 cap_cmim w=34.18u l=34.18u m=1
xloadn outn 0 cap_cmim w=34.18u l=34.18u m=1

.control
save v(xbias.degeneration) i(vbias) i(vcore)
tran 0.5n 3u 0 0.5n

* the reference current is read as the voltage across the core resistor
let reference = v(xbias.degeneration)
let final = reference[length(reference) - 1]
let band = abs(reference - final) gt 0.01*final
let settled = vecmax(time*band)

* a core that never starts leaves only leakage on the resistor, so the whole run is reported
if final lt 20m
  let settled = time[length(time) - 1]
end
let start_ns = (settled - 1u)*1e9

* whole bias current, which also waits for VBCM to charge the CMFB in reset
let supply = -i(vbias)
let supply_final = supply[length(supply) - 1]
let supply_band = abs(supply - supply_final) gt 0.01*supply_final
let supply_settle_ns = (vecmax(time*supply_band) - 1u)*1e9
let ibias_ua = supply_final*1e6
let icore = -i(vcore)
let icore_ua = icore[length(icore) - 1]*1e6
print start_ns supply_settle_ns ibias_ua icore_ua
.endc
.end
