* hand-written flat netlist in the form of an extracted layout: fingers of
* one device as separate devices, shorted dummies, and the output clamps

.subckt core VDD VSS INP INN OUTP OUTN VBPC
* two fingers each of the inputs, in their own wells on the gates
xm1 foldn inp tail inp sg13_lv_pmos w=10u l=0.25u
xm2 tail inp foldn inp sg13_lv_pmos w=10u l=0.25u
xm3 foldp inn tail inn sg13_lv_pmos w=10u l=0.25u
xm4 foldp inn tail inn sg13_lv_pmos w=10u l=0.25u
* row-end dummies, everything on VDD
xm5 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.25u
xm6 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.25u
* cascodes, one written with drain and source swapped
xm7 outp vbpc foldp vbpc sg13_lv_pmos w=20u l=0.25u
xm8 foldn vbpc outn vbpc sg13_lv_pmos w=20u l=0.25u
* sensors with their wells on the outputs, one swapped
xm9 sensep vbpc outp outp sg13_lv_pmos w=5u l=0.25u
xm10 outn vbpc outn sensen sg13_lv_pmos w=5u l=0.25u
* shunts, one swapped, and a reset switch that is no shunt
xm11 outp sensep vss vss sg13_lv_nmos w=4u l=0.13u
xm12 vss sensen outn vss sg13_lv_nmos w=2u l=0.13u
xm13 vss sensen outn vss sg13_lv_nmos w=2u l=0.13u
xm14 outp rst vcmo vss sg13_lv_nmos w=1u l=0.13u
* a PMOS source with its body at VDD
xm15 tail vbp vdd vdd sg13_lv_pmos w=20u l=0.5u
c1 outp vss 1f
.ends core
