.subckt sampler VDD VSS INP INN OUTP OUTN VCMI VCMO CLK PD READY GAIN1 GAIN0

* wake-up sequencer
xsequencer CLK PD GAIN1 GAIN0 bias_en clock_en cmfb_reset READY fb1_register fb23_register VDD VSS sequencer
xbias_enb bias_enb bias_en VDD VSS sg13g2_inv_1
xreset_b cmfb_resetb cmfb_reset VDD VSS sg13g2_inv_1

* Keep the OTA clamped until the clock starts. Released with the bias, its
* PMOS tail rises to VDD before the fold sinks conduct, and the DTMOS inputs
* see 0.63 V of forward bias.
xota_off ota_off clock_en VDD VSS sg13g2_inv_1

* The sequencer loads the gain at a rising CLK edge only 0.1 ns after ph2
* has fallen at tt, so FB1 and FB23 pass to the sampling network through
* latches open in ph1 alone, and the non-overlap keeps them clear of ph2.
xfb1_latch FB1 fb1_register PH1 VDD VSS sg13g2_dlhq_1
xfb23_latch FB23 fb23_register PH1 VDD VSS sg13g2_dlhq_1

* bias and phases
xbias VDD VSS bias_en bias_enb VBP VBN VBPC VBNC VBCM bias
xclock VDD VSS CLK clock_en PH1 PH1B PH1E PH1EB PH2 PH2B clockgen

* The OTA inputs are crossed so that each capacitor flips around from its own
* output back to the summing node that drives the inverting input.
xsampling INP INN SUMP SUMN OUTP OUTN VCMI VCMO PH1 PH1B PH1E PH1EB PH2 PH2B FB1 FB23 VDD VSS sampling
xcore VDD VSS SUMN SUMP OUTP OUTN VBP VBN VBPC VBNC VCMO VBCM VCMFB
+ PH1 PH1B PH2 PH2B cmfb_reset cmfb_resetb ota_off ota_cmfb

* Magic extracts no n-well to substrate capacitance, so the wells of the
* drawn core are added here, from the kit's figures of 0.07 fF/um2 and
* 0.47 fF/um on the drawn wells: sixteen 1.55 um x 11.4 um wells per DTMOS
* input, a 14.8 um x 11.4 um well per cascode, a 3.4 um x 6.4 um well per
* output sensor and one 16.8 um x 11.4 um well for both rail-hold clamps.
xwell_sump SUMP VSS cparasitic c=215f
xwell_sumn SUMN VSS cparasitic c=215f
xwell_vbpc VBPC VSS cparasitic c=73f
xwell_outp OUTP VSS cparasitic c=11f
xwell_outn OUTN VSS cparasitic c=11f
xwell_vbn VBN VSS cparasitic c=40f

* wiring between blocks
xwire_outp OUTP VSS cparasitic c=40f
xwire_outn OUTN VSS cparasitic c=40f
xwire_sump SUMP VSS cparasitic c=10f
xwire_sumn SUMN VSS cparasitic c=10f
xwire_ph1 PH1 VSS cparasitic c=15f
xwire_ph1b PH1B VSS cparasitic c=15f
xwire_ph2 PH2 VSS cparasitic c=15f
xwire_ph2b PH2B VSS cparasitic c=15f
xwire_ph1e PH1E VSS cparasitic c=10f
xwire_ph1eb PH1EB VSS cparasitic c=10f
xwire_vbp VBP VSS cparasitic c=20f
xwire_vbn VBN VSS cparasitic c=20f
xwire_vbpc VBPC VSS cparasitic c=20f
xwire_vbnc VBNC VSS cparasitic c=20f
xwire_vbcm VBCM VSS cparasitic c=20f
xwire_fb1_register fb1_register VSS cparasitic c=5f
xwire_fb23_register fb23_register VSS cparasitic c=5f
xwire_fb1 FB1 VSS cparasitic c=15f
xwire_fb23 FB23 VSS cparasitic c=15f
xwire_vcmo VCMO VSS cparasitic c=15f
.ends
