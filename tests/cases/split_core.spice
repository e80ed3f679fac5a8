* a flat core: two sink fingers and a cascode gate on VCMFB, a switch and a
* capacitor on VCMFB, and a wire capacitance
.subckt core VDD VSS OUTP OUTN VCMFB PH1
X0 foldp VCMFB VSS VSS sg13_lv_nmos w=5u l=2u
X1 VSS vcmfb foldn VSS sg13_lv_nmos
+ w=5u l=2u
X2 OUTP PH1 VCMFB VSS sg13_lv_nmos w=0.5u l=0.13u
X3 OUTP VCMFB cap_cmim w=8u l=8u
X4 outp2 VCMFB VDD VDD sg13_lv_pmos w=1u l=1u
Cw1 VCMFB VSS 1.5e-15
.ends
.subckt other A VCMFB
X0 A VCMFB A A sg13_lv_nmos w=1u l=1u
.ends
