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

* gain 1: every unit flips; a bench sets the other gains with alter
vfb1 fb1 0 {vdd}
vfb23 fb23 0 {vdd}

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
xsampledm inp inn sumpdm sumndm outpdm outndm cmi cmo ph1 ph1b ph1 ph1b ph2 ph2b fb1 fb23 vdd 0 sampling
xcoredm vdd 0 otainndm otainpdm outpdm outndm vbpdm vbndm vbpcdm vbncdm cmo vbcmdm vcmfbdm ph1 ph1b ph2 ph2b rst rstb pd ota_cmfb
xadcp outpdm vdd 0 vdd 0 adc_load
xadcn outndm vdd 0 vdd 0 adc_load
vinjectp otainpdm sumpdm dc 0 ac 0
vinjectn otainndm sumndm dc 0 ac 0
iinjectp 0 otainpdm dc 0 ac 0
iinjectn 0 otainndm dc 0 ac 0

* n-wells and wiring of the core, as in the sampler
xwellsumpdm otainpdm 0 cparasitic c=215f
xwellsumndm otainndm 0 cparasitic c=215f
xwellvbpcdm vbpcdm 0 cparasitic c=73f
xwelloutpdm outpdm 0 cparasitic c=11f
xwelloutndm outndm 0 cparasitic c=11f
xwellvbndm vbndm 0 cparasitic c=40f
xwireoutpdm outpdm 0 cparasitic c=40f
xwireoutndm outndm 0 cparasitic c=40f
xwiresumpdm sumpdm 0 cparasitic c=10f
xwiresumndm sumndm 0 cparasitic c=10f

* Common-mode loop, opened between the CMFB's output and the OTA's sink
* gates, in a copy of the core whose sink gates have a port of their own.
xbiascm vdd 0 en enb vbpcm vbncm vbpccm vbnccm vbcmcm bias
xsamplecm inp inn sumpcm sumncm outpcm outncm cmi cmo ph1 ph1b ph1 ph1b ph2 ph2b fb1 fb23 vdd 0 sampling
xcorecm vdd 0 sumncm sumpcm outpcm outncm vbpcm vbncm vbpccm vbnccm cmo vbcmcm vcmfbcmfb ph1 ph1b ph2 ph2b rst rstb pd vcmfbota ota_cmfb_split
xadcpcm outpcm vdd 0 vdd 0 adc_load
xadcncm outncm vdd 0 vdd 0 adc_load
vinjectcm vcmfbota vcmfbcmfb dc 0 ac 0
iinjectcm 0 vcmfbota dc 0 ac 0
xwellsumpcm sumpcm 0 cparasitic c=215f
xwellsumncm sumncm 0 cparasitic c=215f
xwellvbpccm vbpccm 0 cparasitic c=73f
xwelloutpcm outpcm 0 cparasitic c=11f
xwelloutncm outncm 0 cparasitic c=11f
xwellvbncm vbncm 0 cparasitic c=40f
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
* nodes the servos hold are set here and the result is checked below. The
* VCMFB start sits at its tt value: from 0.37 V the gain-4 loop at
* ff_1v26_85c settled on a second solution with VBCM below VSS.
.nodeset v(outpdm)={vdd/2} v(outndm)={vdd/2} v(outpcm)={vdd/2} v(outncm)={vdd/2}
+ v(sumpdm)=0.56 v(sumndm)=0.56 v(sumpcm)=0.56 v(sumncm)=0.56
+ v(vcmfbdm)=0.31 v(vcmfbcmfb)=0.31 v(vcmfbota)=0.31

* With the OTA at 240 uA, Newton finds no operating point at ss_1v14_m40c
* from the output nodesets alone, so the bias lines get a start near their
* tt values as well.
.nodeset v(vbpdm)={vdd-0.42} v(vbndm)=0.3 v(vbpcdm)={vdd-0.45} v(vbncdm)=0.43 v(vbcmdm)=0.31
.nodeset v(vbpcm)={vdd-0.42} v(vbncm)=0.3 v(vbpccm)={vdd-0.45} v(vbnccm)=0.43 v(vbcmcm)=0.31
