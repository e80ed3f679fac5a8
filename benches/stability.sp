* stability: differential and common-mode loop gain in hold, by double injection
* This deck is written out by benches/stability.tcl, which splits the core.
.include $ROOT/benches/harness.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vpd pd 0 0

* frozen in hold: ph1 and ph1e open, ph2 closed, reset released, ADC switch closed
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

* inputs at VCMO behind the open S2
vin_level in_level 0 {vdd/2}
rinp in_level inp 500
rinn in_level inn 500

* Differential loop, opened between each summing node of the sampling cell
* and its OTA input, so that S3, Cs and the switch junctions are in the loop.
* The OTA inputs are crossed as in the sampler.
xbiasdm vdd 0 en enb vbpdm vbndm vbpcdm vbncdm vbcmdm bias
xsampledm inp inn sumpdm sumndm outpdm outndm cmi ph1 ph1b ph1 ph1b ph2 ph2b vdd 0 sampling
xcoredm vdd 0 otainndm otainpdm outpdm outndm vbpdm vbndm vbpcdm vbncdm cmo vbcmdm vcmfbdm ph1 ph1b ph2 ph2b rst rstb pd ota_cmfb
xadcp outpdm vdd 0 vdd 0 adc_load
xadcn outndm vdd 0 vdd 0 adc_load
vinjectp otainpdm sumpdm dc 0 ac 0
vinjectn otainndm sumndm dc 0 ac 0
iinjectp 0 otainpdm dc 0 ac 0
iinjectn 0 otainndm dc 0 ac 0

* n-wells and wiring of the core, as in the sampler
xwellsumpdm otainpdm 0 cparasitic c=118f
xwellsumndm otainndm 0 cparasitic c=118f
xwellvbpcdm vbpcdm 0 cparasitic c=64f
xwelloutpdm outpdm 0 cparasitic c=10f
xwelloutndm outndm 0 cparasitic c=10f
xwireoutpdm outpdm 0 cparasitic c=40f
xwireoutndm outndm 0 cparasitic c=40f
xwiresumpdm sumpdm 0 cparasitic c=10f
xwiresumndm sumndm 0 cparasitic c=10f

* Common-mode loop, opened between the CMFB's output and the OTA's sink
* gates, in a copy of the core whose sink gates have a port of their own.
xbiascm vdd 0 en enb vbpcm vbncm vbpccm vbnccm vbcmcm bias
xsamplecm inp inn sumpcm sumncm outpcm outncm cmi ph1 ph1b ph1 ph1b ph2 ph2b vdd 0 sampling
xcorecm vdd 0 sumncm sumpcm outpcm outncm vbpcm vbncm vbpccm vbnccm cmo vbcmcm vcmfbcmfb ph1 ph1b ph2 ph2b rst rstb pd vcmfbota ota_cmfb_split
xadcpcm outpcm vdd 0 vdd 0 adc_load
xadcncm outncm vdd 0 vdd 0 adc_load
vinjectcm vcmfbota vcmfbcmfb dc 0 ac 0
iinjectcm 0 vcmfbota dc 0 ac 0
xwellsumpcm sumpcm 0 cparasitic c=118f
xwellsumncm sumncm 0 cparasitic c=118f
xwellvbpccm vbpccm 0 cparasitic c=64f
xwelloutpcm outpcm 0 cparasitic c=10f
xwelloutncm outncm 0 cparasitic c=10f
xwireoutpcm outpcm 0 cparasitic c=40f
xwireoutncm outncm 0 cparasitic c=40f
xwiresumpcm sumpcm 0 cparasitic c=10f
xwiresumncm sumncm 0 cparasitic c=10f

* DC paths that open above 1 kHz: summing nodes to VCMI, and a common-mode servo on VCMFB
lsumpdm cmi sumpdm 1e8
lsumndm cmi sumndm 1e8
lsumpcm cmi sumpcm 1e8
lsumncm cmi sumncm 1e8
bservodm servodm 0 v={v(vbcmdm) + 10*((v(outpdm) + v(outndm))/2 - v(cmo))}
lservodm servodm vcmfbdm 1e8
bservocm servocm 0 v={v(vbcmcm) + 10*((v(outpcm) + v(outncm))/2 - v(cmo))}
lservocm servocm vcmfbcmfb 1e8

* Newton does not always find this operating point alone, and ngspice then
* falls back to a transient one that leaves the 1e8 H paths open, so the
* nodes the servos hold are set here and the result is checked below.
.nodeset v(outpdm)={vdd/2} v(outndm)={vdd/2} v(outpcm)={vdd/2} v(outncm)={vdd/2}
+ v(sumpdm)=0.56 v(sumndm)=0.56 v(sumpcm)=0.56 v(sumncm)=0.56
+ v(vcmfbdm)=0.37 v(vcmfbcmfb)=0.37 v(vcmfbota)=0.37

.control
op
let op_error_mv = 1e3*(abs(v(vcmfbdm) - v(servodm)) + abs(v(vcmfbcmfb) - v(servocm)) + abs(v(sumpdm) - v(cmi)) + abs(v(sumncm) - v(cmi)))
print op_error_mv
if op_error_mv > 1
  echo stability: the operating point misses the servoed one and gives no figure
  quit
end

* voltage injection
alter vinjectp acmag=1
alter vinjectn acmag=1
alter @vinjectn[acphase]=180
alter vinjectcm acmag=1
ac dec 40 1k 10g
let dm_vx = v(sumpdm) - v(sumndm)
let dm_vy = v(otainpdm) - v(otainndm)
let cm_vx = v(vcmfbcmfb)
let cm_vy = v(vcmfbota)

* current injection
alter vinjectp acmag=0
alter vinjectn acmag=0
alter vinjectcm acmag=0
alter iinjectp acmag=1
alter iinjectn acmag=1
alter @iinjectn[acphase]=180
alter iinjectcm acmag=1
ac dec 40 1k 10g
let dm_ix = i(vinjectn) - i(vinjectp)
let dm_iy = dm_ix + 2
let cm_ix = -i(vinjectcm)
let cm_iy = cm_ix + 1

* loop gain from the two injections
let dm_tv = -ac1.dm_vx/ac1.dm_vy
let dm_ti = -dm_ix/dm_iy
let dm_loop = (dm_tv*dm_ti - 1)/(dm_tv + dm_ti + 2)
let cm_tv = -ac1.cm_vx/ac1.cm_vy
let cm_ti = -cm_ix/cm_iy
let cm_loop = (cm_tv*cm_ti - 1)/(cm_tv + cm_ti + 2)
let dm_db = db(dm_loop)
let dm_phase = cph(dm_loop)*180/pi
let cm_db = db(cm_loop)
let cm_phase = cph(cm_loop)*180/pi
meas ac dm_loop_db find dm_db at=10k
meas ac dm_ugf_hz when dm_db=0
meas ac dm_phase_deg find dm_phase when dm_db=0
meas ac cm_loop_db find cm_db at=10k
meas ac cm_ugf_hz when cm_db=0
meas ac cm_phase_deg find cm_phase when cm_db=0
let pm_deg = 180 + dm_phase_deg
let cm_pm_deg = 180 + cm_phase_deg
print pm_deg cm_pm_deg
.endc
.end
