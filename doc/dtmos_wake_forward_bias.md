# DTMOS inputs forward-biased during bias start

The first whole-circuit run of the dtmos bench at tt_1v20_27c gave vsg_max_v = 0.633 V against the 0.45 V limit. The peak was on both PMOS inputs 120 ns after PD was released, before the clock had started.

The OTA's power-down clamp was released together with the bias. The PMOS tail then conducts while the NMOS fold sinks, whose gate comes from the CMFB through VBCM, are still off, so the PMOS input drains have no path to VSS. The tail node rises almost to VDD while the input gates sit at VCMI, and the tied source junctions of the inputs are forward-biased by VDD - VCMI.

The fix is in the top level. The OTA's PD input is now the inverse of the sequencer's clock enable, so the clamp holds the PMOS tail at VSS until the bias has had its counted cycles and the clock starts. The OTA then comes up during the CMFB-reset cycle. The same bench at tt_1v20_27c then gave vsg_max_v = 0.426 V, with the peak during the holds at the rails and none at the wake-up, and the wakeup bench gave wake_ns = 1377 ns with every hold after READY within 0.1%.
