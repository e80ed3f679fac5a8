# Stability bench on a transient operating point

At the crossing ss_1v14_m40c_bcs the stability bench printed pm_deg = 104.6 deg and cm_pm_deg = 225 deg with a loop gain of 10 dB at 10 kHz, where the neighbouring corners gave about 50 dB. Newton had failed at the operating point (gmin and source stepping both failed), and ngspice had fallen back to a transient operating point. That ramp leaves the 1e8 H paths of the summing nodes and the common-mode servos open, so the outputs sat at 1.02 V with the clamps on, and the ac analysis ran about that state. The row was still met, on a figure that meant nothing.

The bench now sets the outputs to VCMO, the summing nodes to VCMI and VCMFB near VBCM as a nodeset, which lets Newton find the servoed point at that corner (pm_deg = 75.2 deg, cm_pm_deg = 110.6 deg), and it checks after the operating point that each servo's output equals the node it drives and that the summing nodes sit at VCMI. If the sum of these errors exceeds 1 mV it prints no figure, so the rows fail as not measured. The ota_ac bench, which has the same kind of servos, makes the same check after each of its two operating points. In a CI run at ss_1v14_m40c that check refused its second point, with the outputs at VCMO +/- 0.25 V, so that bench now sets its outputs and inputs as a nodeset too.

The same failure came back at ss_1v14_m40c when the common-mode loop moved onto a copy of the extracted core; the VCMFB nodes were then added to the nodeset.

The same failure came back at ss_1v14_m40c once the OTA ran at 240 uA: `signoff sim signoff/sampler.toml stability --corner ss_1v14_m40c` on the extracted core stopped with an operating-point error of 9.96 V, after gmin and source stepping had failed, and gave no figure. It failed in the same way with the rail-hold clamps taken out of the netlist, so the clamps are not the cause. A nodeset on the bias lines (VBP, VBN, VBPC, VBNC and VBCM of both loops, near their tt values) lets Newton find the servoed point, and the bench gives pm_deg = 68.4 deg and cm_pm_deg = 113.1 deg there. Nodesets on the core's tail and fold nodes gave the same point, but the bias lines are nets of the bench and hold for the schematic and the extracted core alike.

With the tails of commit e772454 the same kind of failure came back twice. The ota_ac bench at ss_1v14_m40c printed no gain (`signoff run signoff/ota_cmfb.toml`, Newton failed and the transient fallback missed the servoed point), and a bias-line nodeset like the stability bench's mended it. At ff_1v26_85c a patched copy with the bias fault, and the stability bench at gain 4, converged instead on a second solution that the servo check passes: VBCM below VSS, VCMFB near -1.4 V and the OTA drawing about 970 uA, with a loop gain of -137 dB. A VCMFB start at its tt value, 0.31 V, in both benches (0.37 V before in the hold loop) lets Newton find the normal point at every corner, and the stability bench then gives 79.9, 63.9 and 74.7 deg at tt, ss and ff.

The model bench's noise decks, which share the stability bench's hold loop, then stopped at ss_1v14_m40c on commit 21a67f5 (the operating point missed the servoed one after gmin and source stepping had failed), since the bias-line nodeset stood in the stability bench's own deck. It now stands in the hold loop that both include, and the model bench ran at ss_1v14_m40c on commit 6638d09. With the upper fold clamps the ota_ac deck found the second solution again at ff_1v26_85c, with both upper fold nodes near 0.1 V (the note on the cascodes in the gain-4 rail hold), and it now starts those nodes at 1.0 V as well.
