# Body current of U0's idle S5

U0 flips at every gain, so its S5 to VCMO never closes. Its gates were first tied to the rails, the PMOS gate to VDD. The dtmos bench at tt_1v20_27c on commit ef4b82d then counted that PMOS, in xs5p0 and xs5n0, as a DTMOS device, since its gate and body share a net, and gave body_pct = 1.46e8 %: the junction leakage of the bottom plate's diffusion against a drain current of almost nothing in an off switch. Every real DTMOS device stayed below 0.0003 %, and vsg_max_v was 0.386 V.

The PMOS gate of U0's S5 now sits on a net of its own, PARK0B, held high by a small PMOS in the sampling cell, and the NMOS gate on PARK0, held low by a small NMOS, as the over-range clamps became plain PMOS devices before. The switch is off as before and its junctions on the bottom plate are unchanged.
