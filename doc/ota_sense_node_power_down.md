# Floating clamp sense node in power-down

With the extracted OTA core, the function bench at ss_1v14_m40c stopped at its operating point: gmin stepping and source stepping failed and the transient operating point gave up with 'timestep too small'. The bench starts in power-down. There VBN is low, so the clamp's sense load is off, and VBPC is at VDD, so its sensor is off too. The sense node, which is the shunt's gate, then had no path but the junction and channel leakage of two off devices. Adding a nodeset of 0 V on the two sense nodes let the same run converge, which pointed at them.

A floating shunt gate also leaves the output leakage in power-down and the state at wake-up to chance. Each side now has an NMOS (0.5u/0.13u) from the sense node to VSS with its gate on PD, which holds the shunt off in power-down. In the layout it sits at the outer end of the upper fold-sink row beside the shunt and the sense load, with its gate on PD through a Metal5 track.
