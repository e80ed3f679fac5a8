model track: delay and noise of the held charge in ph1, and noise of one resistor and one transistor
.include $ROOT/benches/harness.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vpd pd 0 0

* ph1 with the reset released; S1 closes on CLOSED and opens on OPEN
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vclosed closed 0 {vdd}
vclosedb closedb 0 0
vopen open 0 0
vopenb openb 0 {vdd}

* Sampling network and core in ph1, as the sampler connects them, with the
* summing nodes' wells and wires, which benches/model.tcl fills in. The
* outputs are shorted by S4 and open to the ADC. The CMFB holds VCMFB on its
* capacitors in ph1, so a servo that opens above 1 kHz sets its DC level.
* FB1 and FB23 are high, though no S3 or S5 conducts in ph1 at any gain.
vcmi_level cmi_level 0 0.56
xcmi cmi_level cmi 0 reference
vcmo_level cmo_level 0 {vdd/2}
xcmo cmo_level cmo 0 reference
xbias vdd 0 en enb vbp vbn vbpc vbnc vbcm bias
vtrackp_level trackp_level 0 {vdd/2} ac 0.5
vtrackn_level trackn_level 0 {vdd/2} ac 0.5 180
rtrackp trackp_level trackp 500
rtrackn trackn_level trackn 500
xtrack trackp trackn sump sumn outp outn cmi cmo ph1 ph1b closed closedb ph2 ph2b vdd vdd vdd 0 sampling
xcore vdd 0 sumn sump outp outn vbp vbn vbpc vbnc cmo vbcm vcmfb ph1 ph1b ph2 ph2b rst rstb pd ota_cmfb
@SUMMING@
bservo servo 0 v={v(vbcm) + 10*((v(outp) + v(outn))/2 - v(cmo))}
lservo servo vcmfb 1e8

* Held charge over Cs, (Cs (v_top - v_bottom) + Cp v_top) / Cs, differential,
* with RATIO = Cp/Cs from the .ac run of the copy below. The four units are
* equal, so v_bottom is the mean of their bottom plates.
.param ratio=0
bbottomp bottomp 0 v = (v(xtrack.botp0) + v(xtrack.botp1) + v(xtrack.botp2) + v(xtrack.botp3))/4
bbottomn bottomn 0 v = (v(xtrack.botn0) + v(xtrack.botn1) + v(xtrack.botn2) + v(xtrack.botn3))/4
bheld held 0 v = v(sump) - v(bottomp) - v(sumn) + v(bottomn) + ratio * (v(sump) - v(sumn))

* A copy of its own with S1 open, as just after ph1e falls, for the summing
* node's capacitance besides Cs. Its summing nodes keep VCMI at DC through
* paths that open above 1 kHz, and a differential current drives them in .ac.
vcmi_open cmi_open_level 0 0.56
xcmi_open cmi_open_level cmiopen 0 reference
vcmo_open cmo_open_level 0 {vdd/2}
xcmo_open cmo_open_level cmoopen 0 reference
xbias_open vdd 0 en enb vbpopen vbnopen vbpcopen vbncopen vbcmopen bias
vinput_open input_open 0 {vdd/2}
rinput_openp input_open inpopen 500
rinput_openn input_open innopen 500
xopen inpopen innopen sumpopen sumnopen outpopen outnopen cmiopen cmoopen ph1 ph1b open openb ph2 ph2b
+ vdd vdd vdd 0 sampling
xcore_open vdd 0 sumnopen sumpopen outpopen outnopen vbpopen vbnopen vbpcopen vbncopen cmoopen vbcmopen vcmfbopen
+ ph1 ph1b ph2 ph2b rst rstb pd ota_cmfb
@SUMMING_OPEN@
bservo_open servoopen 0 v={v(vbcmopen) + 10*((v(outpopen) + v(outnopen))/2 - v(cmoopen))}
lservo_open servoopen vcmfbopen 1e8
lsump_open cmiopen sumpopen 1e8
lsumn_open cmiopen sumnopen 1e8
isump_open 0 sumpopen dc 0 ac 0.5
isumn_open 0 sumnopen dc 0 ac 0.5 180

* one rppd fed by a noiseless current source, one NMOS into a noiseless load
iresistor 0 resistor dc 10u ac 1
xresistor resistor 0 0 rppd w=1u l=10u b=0
vgate gate 0 dc 0.5 ac 1
rload vdd drain 20k noisy=0
xtransistor drain gate 0 0 sg13_lv_nmos w=2u l=0.5u

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(outpopen)={vdd/2} v(outnopen)={vdd/2}
+ v(sumpopen)=0.56 v(sumnopen)=0.56
* With the wider bias reference Newton found no operating point at
* tt_1v20_27c from these alone, so the bias lines, VCMFB and the upper fold
* nodes start near their tt values as in the ota_ac deck.
.nodeset v(vbp)={vdd-0.42} v(vbn)=0.3 v(vbpc)={vdd-0.45} v(vbnc)=0.43 v(vbcm)=0.31 v(vcmfb)=0.31
.nodeset v(vbpopen)={vdd-0.42} v(vbnopen)=0.3 v(vbpcopen)={vdd-0.45} v(vbncopen)=0.43 v(vbcmopen)=0.31 v(vcmfbopen)=0.31
.nodeset v(xcore.xota.fold_high_p)=1.0 v(xcore.xota.fold_high_n)=1.0 v(xcore.xota_fold_high_p)=1.0 v(xcore.xota_fold_high_n)=1.0
.nodeset v(xcore_open.xota.fold_high_p)=1.0 v(xcore_open.xota.fold_high_n)=1.0 v(xcore_open.xota_fold_high_p)=1.0 v(xcore_open.xota_fold_high_n)=1.0

.control
op
let resistor_ohms = v(resistor) / 10u
print resistor_ohms
let op_error_mv = 1e3*(abs(v(outp) - v(cmo)) + abs(v(outpopen) - v(cmoopen)) + abs(v(sumpopen) - v(cmiopen)))
if op_error_mv > 1
  echo model track: the operating point misses the servoed one and gives no figure
  quit
end

* Cp per side in differential mode at @FREQUENCY@ Hz, where the sampled
* noise lies, less the current through Cs of @CAPACITOR@ F
ac lin 1 @FREQUENCY@ @FREQUENCY@
let omega = 2*pi*real(frequency)
let top = v(sumpopen) - v(sumnopen)
let bottom = (v(xopen.botp0) + v(xopen.botp1) + v(xopen.botp2) + v(xopen.botp3) - v(xopen.botn0) - v(xopen.botn1) - v(xopen.botn2) - v(xopen.botn3))/4
let across = top - bottom
let admittance = (1 - j(omega)*@CAPACITOR@*across)/top
let summing_farads = imag(admittance)/omega
print summing_farads
let ratio = summing_farads / @CAPACITOR@
alterparam ratio = $&ratio
reset

* each noise run makes a spectrum plot and a total plot, noise1 and noise2 first
noise v(held) vtrackp_level dec 20 1 100g
let track_noise_v = noise2.onoise_total
print track_noise_v

noise v(resistor) iresistor lin 2 1meg 2meg
let resistor_density = noise3.onoise_spectrum[0]
print resistor_density

noise v(drain) vgate lin 2 1meg 2meg
let transistor_density = noise5.onoise_spectrum[0]
print transistor_density

* Delay of the held charge behind the input from an ideal source, and the
* input capacitance, per side at each level of both inputs. Each .ac run
* makes a new plot, so the rows gather in a variable and go out on one line.
alter rtrackp = 1m
alter rtrackn = 1m
set rows = ( )
foreach level @LEVELS@
  alter vtrackp_level dc = $level
  alter vtrackn_level dc = $level
  ac lin 1 @TONE@ @TONE@
  let omega = 2*pi*real(frequency)
  let transfer = v(held)/(v(trackp) - v(trackn))
  let delay = -imag(transfer)/real(transfer)/omega
  let farads = imag((i(vtrackn_level) - i(vtrackp_level))/(v(trackp) - v(trackn)))/omega
  set rows = ( $rows $level $&delay $&farads )
end
echo delay_rows $rows
.endc
.end
