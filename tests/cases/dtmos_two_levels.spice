* hand-written netlist with DTMOS and plain PMOS at two levels of hierarchy

* one input side: a DTMOS input and an NMOS whose gate and body are both
* at ground, which must not count
.subckt HALF OUT IN TAIL VSS
XM1 OUT IN TAIL IN sg13_lv_pmos w=10u l=0.5u ng=4 m=1
xmn out vss vss vss sg13_lv_nmos w=2u l=0.5u
.ends HALF

* the cascode's body has its own port, tied to the gate one level up
.subckt cascode D G S W params: w=4u l=0.5u
xm2 d g s w
+ sg13_lv_pmos w={w} l={l} ng=2
.ends

* a PMOS source with its body at VDD, not a DTMOS
.subckt source OUT VB VDD
xm3 out vb vdd vdd sg13_lv_pmos ; plain body at vdd
+ w = 8u l = 1u
.ends

.subckt core VDD VSS INP INN OUTP OUTN VB VBC
xsource tail vb vdd source
xleft foldp inp tail vss HALF
xright foldn inn tail vss half
xcasp outp vbc foldp vbc cascode w=6u
* the other cascode keeps its body at VDD
xcasn outn vbc foldn vdd cascode
xload outp vss cap_cmim w=10u l=10u
xres vbc vss vss rppd w=0.5u l=10u
.ends

.subckt top VDD VSS INP INN OUTP OUTN VB VBC
xcore vdd vss inp inn outp outn vb vbc core
xdiode vb vb vdd vb sg13_lv_pmos w=1u l=1u
.ends top
