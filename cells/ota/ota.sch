v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter-based folded cascode, M1 (INP) folds into OUTN and M2 (INN) into OUTP} -1240 -1060 0 0 0.3 0.3 {}
T {DTMOS devices M1P, M2P, MCASCHP and MCASCHN each sit in their own n-well, as do the sensors MSENSEP and MSENSEN on their outputs and the rail-hold clamps on VBN} -1240 -1020 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -820 0 0 {name=p3 lab=INP}
C {ipin.sym} -1200 -780 0 0 {name=p4 lab=INN}
C {opin.sym} -1200 -740 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1200 -700 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1200 -660 0 0 {name=p7 lab=VBP}
C {ipin.sym} -1200 -620 0 0 {name=p8 lab=VBN}
C {ipin.sym} -1200 -580 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -1200 -540 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -1200 -500 0 0 {name=p11 lab=VCMFB}
C {ipin.sym} -1200 -460 0 0 {name=p12 lab=PD}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MTAILP l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l1 lab=tail_p}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
T {100 uA at tt for the PMOS inputs' gm; 10 um fingers, like the fold sources} 40 -860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MSOURCEP l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 1 {name=l5 lab=fold_high_p}
C {lab_pin.sym} 580 -800 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 620 -830 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 620 -800 0 1 {name=l8 lab=VDD}
T {96 uA at tt: the NMOS input's 67 uA and a 28 uA output branch; Vdsat 0.1 V at ss} 640 -860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MSOURCEN l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -770 0 1 {name=l9 lab=fold_high_n}
C {lab_pin.sym} 1180 -800 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 1220 -830 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1220 -800 0 1 {name=l12 lab=VDD}
T {mirror of MSOURCEP} 1240 -860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1P l=0.25u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l13 lab=fold_low_n}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 -630 0 1 {name=l15 lab=tail_p}
C {lab_pin.sym} 20 -600 0 1 {name=l16 lab=INP}
T {DTMOS; Vsg 0.38 V at 31 uA at ss, -40 C; 10 um fingers} 40 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M2P l=0.25u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l17 lab=fold_low_p}
C {lab_pin.sym} 580 -600 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 620 -630 0 1 {name=l19 lab=tail_p}
C {lab_pin.sym} 620 -600 0 1 {name=l20 lab=INN}
T {matches M1P} 640 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MCASCHP l=0.25u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1180 -600 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 1220 -630 0 1 {name=l23 lab=fold_high_p}
C {lab_pin.sym} 1220 -600 0 1 {name=l24 lab=VBPC}
T {DTMOS cascode; Vsg 0.37 V at 22 uA at ss, -40 C; 10 um fingers} 1240 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MCASCHN l=0.25u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} 1780 -600 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 1820 -630 0 1 {name=l27 lab=fold_high_n}
C {lab_pin.sym} 1820 -600 0 1 {name=l28 lab=VBPC}
T {matches MCASCHP} 1840 -660 0 0 0.2 0.2 {}

T {over-range clamp: a plain PMOS senses the output against VBPC and turns on an NMOS shunt, so the threshold is sharp} 2400 -720 0 0 0.2 0.2 {}
T {at full scale the clamps draw up to 53 nA at ff, 85 C, 1.26 V (dtmos bench); with the output at the rail MCASCHP stays below 0.40 V at ss, -40 C} 2400 -695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MSENSEP l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 1 {name=l29 lab=sense_p}
C {lab_pin.sym} 2380 -600 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 2420 -630 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 2420 -600 0 1 {name=l32 lab=OUTP}
T {plain, n-well on OUTP; trips near VBPC + 0.39 V at ss, -40 C} 2440 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MLOADP l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l95 lab=sense_p}
C {lab_pin.sym} 2380 -400 0 0 {name=l96 lab=VBN}
C {lab_pin.sym} 2420 -370 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2420 -400 0 1 {name=l98 lab=VSS}
T {0.25 uA sets the trip current and holds the shunt gate low} 2440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MSHUNTP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l99 lab=OUTP}
C {lab_pin.sym} 2380 -200 0 0 {name=l100 lab=sense_p}
C {lab_pin.sym} 2420 -170 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l102 lab=VSS}
T {takes the whole fold current; short l keeps its gate capacitance and so the clamp's delay small} 2440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -20 0 0 {name=MSENSEOFFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -50 0 1 {name=l111 lab=sense_p}
C {lab_pin.sym} 2380 -20 0 0 {name=l112 lab=PD}
C {lab_pin.sym} 2420 10 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2420 -20 0 1 {name=l114 lab=VSS}
T {holds the shunt off in power-down, where VBN is low and the sense node would float} 2440 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=MSENSEN l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 1 {name=l33 lab=sense_n}
C {lab_pin.sym} 2980 -600 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 3020 -630 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 3020 -600 0 1 {name=l36 lab=OUTN}
T {matches MSENSEP} 3040 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -400 0 0 {name=MLOADN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l103 lab=sense_n}
C {lab_pin.sym} 2980 -400 0 0 {name=l104 lab=VBN}
C {lab_pin.sym} 3020 -370 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3020 -400 0 1 {name=l106 lab=VSS}
T {matches MLOADP} 3040 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MSHUNTN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l107 lab=OUTN}
C {lab_pin.sym} 2980 -200 0 0 {name=l108 lab=sense_n}
C {lab_pin.sym} 3020 -170 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 3020 -200 0 1 {name=l110 lab=VSS}
T {matches MSHUNTP} 3040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -20 0 0 {name=MSENSEOFFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -50 0 1 {name=l115 lab=sense_n}
C {lab_pin.sym} 2980 -20 0 0 {name=l116 lab=PD}
C {lab_pin.sym} 3020 10 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 3020 -20 0 1 {name=l118 lab=VSS}
T {matches MSENSEOFFP} 3040 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1N l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l37 lab=fold_high_n}
C {lab_pin.sym} -20 -400 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 20 -370 0 1 {name=l39 lab=tail_n}
C {lab_pin.sym} 20 -400 0 1 {name=l40 lab=VSS}
T {weak inversion; 80 um2 for offset, four times the area of 40u/0.5u at the same W/L, which halves the pair's share} 40 -510 0 0 0.2 0.2 {}
T {of the input-referred offset: 0.27 mV sigma against 0.53 mV (op-point mismatch on the pair alone, 200 samples, schematic, tt)} 40 -485 0 0 0.2 0.2 {}
T {gate capacitance 316 fF against 69 fF (op, schematic, tt); eight 10 um fingers, since 20 um ones would make the layout row 10 um taller} 40 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M2N l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l41 lab=fold_high_p}
C {lab_pin.sym} 580 -400 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 620 -370 0 1 {name=l43 lab=tail_n}
C {lab_pin.sym} 620 -400 0 1 {name=l44 lab=VSS}
T {matches M1N} 640 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MCASCLP l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 lab=VBNC}
C {lab_pin.sym} 1220 -370 0 1 {name=l47 lab=fold_low_p}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 lab=VSS}
T {l=1u for gain; longer moves the fold pole into the hold crossover} 1240 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MCASCLN l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 1780 -400 0 0 {name=l50 lab=VBNC}
C {lab_pin.sym} 1820 -370 0 1 {name=l51 lab=fold_low_n}
C {lab_pin.sym} 1820 -400 0 1 {name=l52 lab=VSS}
T {matches MCASCLP} 1840 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MTAILN l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l53 lab=tail_n}
C {lab_pin.sym} -20 -200 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 20 -170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l56 lab=VSS}
T {135 uA at tt, the larger share of gm, since per unit of gm the NMOS inputs add less input capacitance than the DTMOS ones; 5 um fingers like the 9u VBN diode} 40 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MSINKP l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l57 lab=fold_low_p}
C {lab_pin.sym} 580 -200 0 0 {name=l58 lab=VCMFB}
C {lab_pin.sym} 620 -170 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l60 lab=VSS}
T {80 uA; l=2u for output resistance, at the current density of the VBCM replica} 640 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MSINKN l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l61 lab=fold_low_n}
C {lab_pin.sym} 1180 -200 0 0 {name=l62 lab=VCMFB}
C {lab_pin.sym} 1220 -170 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l64 lab=VSS}
T {matches MSINKP} 1240 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MPOWERDOWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l65 lab=tail_p}
C {lab_pin.sym} 1780 -200 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 1820 -170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 -200 0 1 {name=l68 lab=VSS}
T {holds tail_p at VSS in power-down so that no DTMOS junction conducts; only leakage to sink} 1840 -260 0 0 0.2 0.2 {}

T {rail-hold clamps: in a hold at the rails the whole P tail steers into one input, and its fold sink, held by the CMFB, cannot take it} 3600 -760 0 0 0.2 0.2 {}
T {each is a plain PMOS from one lower fold node to VSS with its gate on the other, so it stays off while the fold nodes sit level and turns on once the far node falls} 3600 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=MFOLDCLAMPP l=0.15u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -570 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3580 -600 0 0 {name=l120 lab=fold_low_n}
C {lab_pin.sym} 3620 -630 0 1 {name=l121 lab=fold_low_p}
C {lab_pin.sym} 3620 -600 0 1 {name=l122 lab=VBN}
T {holds fold_low_p near 0.33 V with 55 uA at ff, 85 C, so the steered input keeps its drain in saturation; l=0.15u leaks 50 nA in range at ff} 3640 -680 0 0 0.2 0.2 {}
T {n-well on VBN, a port that sits at or above the fold nodes in range} 3640 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MFOLDCLAMPN l=0.15u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -570 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 4180 -600 0 0 {name=l124 lab=fold_low_p}
C {lab_pin.sym} 4220 -630 0 1 {name=l125 lab=fold_low_n}
C {lab_pin.sym} 4220 -600 0 1 {name=l126 lab=VBN}
T {matches MFOLDCLAMPP} 4240 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MHIGHCLAMPP l=0.15u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3580 -300 0 0 {name=l128 lab=fold_high_n}
C {lab_pin.sym} 3620 -270 0 1 {name=l129 lab=fold_high_p}
C {lab_pin.sym} 3620 -300 0 1 {name=l130 lab=VSS}
T {feeds fold_high_p once the N tail, wider than the fold source's share, pulls it towards the tail in a rail hold; the fall of fold_high_p through the cascode's gate otherwise drags VBPC down by 0.13 V at ss, -40 C} 3640 -380 0 0 0.2 0.2 {}
T {off in range, where the two upper fold nodes sit level} 3640 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -300 0 0 {name=MHIGHCLAMPN l=0.15u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -330 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 4180 -300 0 0 {name=l132 lab=fold_high_p}
C {lab_pin.sym} 4220 -270 0 1 {name=l133 lab=fold_high_n}
C {lab_pin.sym} 4220 -300 0 1 {name=l134 lab=VSS}
T {matches MHIGHCLAMPP} 4240 -380 0 0 0.2 0.2 {}
