v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak-inversion beta multiplier: Iref = n kT/q ln(8) / R, about 20 uA at tt} -640 -1060 0 0 0.3 0.3 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=ENB}
C {opin.sym} -600 -740 0 0 {name=p5 lab=VBP}
C {opin.sym} -600 -700 0 0 {name=p6 lab=VBN}
C {opin.sym} -600 -660 0 0 {name=p7 lab=VBPC}
C {opin.sym} -600 -620 0 0 {name=p8 lab=VBNC}
C {opin.sym} -600 -580 0 0 {name=p9 lab=VBCM}

T {reference core} 0 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MMIRRORP l=0.5u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
T {matches MREFERENCEP} 40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MREFERENCEP l=0.5u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -770 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 280 -800 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 320 -830 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -800 0 1 {name=l8 lab=VDD}
T {VBP diode: 36u against the OTA's 200u current sources; at half this width and current the reference took 499 ns to settle at ss, -40 C, against the 2.4 pF of OTA gates on VBP} 340 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MREFERENCEN l=0.5u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 -570 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l12 lab=VSS}
T {VBN diode: 18u against the OTA's 120u NMOS tail} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MREFERENCEWIDE l=0.5u w=144u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l13 lab=core_drain}
C {lab_pin.sym} 280 -600 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 320 -570 0 1 {name=l15 lab=degeneration}
C {lab_pin.sym} 320 -600 0 1 {name=l16 lab=VSS}
T {eight times MREFERENCEN, weak inversion} 340 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=RREFERENCE w=2u l=35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 1 {name=l17 lab=degeneration}
C {lab_pin.sym} 300 -370 0 1 {name=l18 lab=VSS}
T {about 4.5 kOhm; sets 20 uA at tt} 320 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1000 0 0 {name=MCOREENABLE l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 1 {name=l101 lab=VBP}
C {lab_pin.sym} 280 -1000 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 320 -970 0 1 {name=l103 lab=core_drain}
C {lab_pin.sym} 320 -1000 0 1 {name=l104 lab=VSS}
T {opens the reference branch in power-down: MREFERENCEWIDE alone leaks 0.9 uA at ff, 85 C} 340 -1060 0 0 0.2 0.2 {}
T {start-up} 700 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=MSTARTPULLUP l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -770 0 1 {name=l19 lab=start}
C {lab_pin.sym} 680 -800 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 720 -830 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 720 -800 0 1 {name=l22 lab=VDD}
T {0.35 uA pull-up, weak enough for MSTARTSENSE to win at every corner} 740 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=MSTARTSENSE l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l23 lab=start}
C {lab_pin.sym} 680 -600 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 720 -570 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 720 -600 0 1 {name=l26 lab=VSS}
T {weak, so that injection lasts until VBN is near its final value} 740 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MSTARTINJECT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 980 -600 0 0 {name=l28 lab=start}
C {lab_pin.sym} 1020 -570 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 1020 -600 0 1 {name=l30 lab=VSS}
T {draws VBP down and lifts VBN while start is high} 1040 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=MSTARTRESET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l31 lab=start}
C {lab_pin.sym} 980 -800 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 1020 -770 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 -800 0 1 {name=l34 lab=VSS}
T {keeps start low in power-down} 1040 -860 0 0 0.2 0.2 {}

T {VBPC replica: MREPLICATOP sets the fold-source drain voltage, the DTMOS replica tracks the cascode} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MREPLICATOP l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l35 lab=replica_fold}
C {lab_pin.sym} -20 -200 0 0 {name=l36 lab=VBPC}
C {lab_pin.sym} 20 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l38 lab=VDD}
T {sized for a fold-source Vsd of 0.10 V at ss and 0.16 V at ff, which keeps VBPC within 0.46 V of VDD at ss, where a rail hold lifts the fold node to VDD} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREPLICACASCODE l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l39 lab=VBPC}
C {lab_pin.sym} -20 0 0 0 {name=l40 lab=VBPC}
C {lab_pin.sym} 20 -30 0 1 {name=l41 lab=replica_fold}
C {lab_pin.sym} 20 0 0 1 {name=l42 lab=VBPC}
T {DTMOS replica of the OTA cascodes} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MREPLICASINK l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l43 lab=VBPC}
C {lab_pin.sym} -20 200 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 20 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l46 lab=VSS}
T {about 6 uA from VBN, so that VBPC falls onto the cascode gates within the bias start} 40 140 0 0 0.2 0.2 {}

T {VBNC replica} 500 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MCASCODESOURCE l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l47 lab=VBNC}
C {lab_pin.sym} 480 -200 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 520 -230 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l50 lab=VDD}
T {about 2.8 uA from VBP} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MCASCODEREPLICA l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l51 lab=VBNC}
C {lab_pin.sym} 480 0 0 0 {name=l52 lab=VBNC}
C {lab_pin.sym} 520 30 0 1 {name=l53 lab=replica_low}
C {lab_pin.sym} 520 0 0 1 {name=l54 lab=VSS}
T {OTA cascode density} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MCASCODEBOTTOM l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l55 lab=replica_low}
C {lab_pin.sym} 480 200 0 0 {name=l56 lab=VBNC}
C {lab_pin.sym} 520 230 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l58 lab=VSS}
T {narrow and long: sets the fold-sink Vds to 0.16 V at tt} 540 140 0 0 0.2 0.2 {}

T {VBCM replica: the fold-sink gate voltage at 40 uA} 1000 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MCOMMONSOURCE l=0.5u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l59 lab=VBCM}
C {lab_pin.sym} 980 -200 0 0 {name=l60 lab=VBP}
C {lab_pin.sym} 1020 -230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l62 lab=VDD}
T {width trimmed so that VBCM lands within 5 mV of the VCMFB the OTA needs at every corner} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MCOMMONCASCODE l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l63 lab=VBCM}
C {lab_pin.sym} 980 0 0 0 {name=l64 lab=VBNC}
C {lab_pin.sym} 1020 30 0 1 {name=l65 lab=common_low}
C {lab_pin.sym} 1020 0 0 1 {name=l66 lab=VSS}
T {gives MCOMMONSINK the fold-sink Vds} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MCOMMONSINK l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l67 lab=common_low}
C {lab_pin.sym} 980 200 0 0 {name=l68 lab=VBCM}
C {lab_pin.sym} 1020 230 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l70 lab=VSS}
T {one 2.5 um finger at the fold-sink length} 1040 140 0 0 0.2 0.2 {}

T {power-down: every bias line to its off rail} 0 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MOFFVBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l71 lab=VBP}
C {lab_pin.sym} -20 450 0 0 {name=l72 lab=EN}
C {lab_pin.sym} 20 420 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 450 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 450 0 0 {name=MOFFVBPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 480 0 1 {name=l75 lab=VBPC}
C {lab_pin.sym} 230 450 0 0 {name=l76 lab=EN}
C {lab_pin.sym} 270 420 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 270 450 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MOFFVBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l79 lab=VBN}
C {lab_pin.sym} 480 450 0 0 {name=l80 lab=ENB}
C {lab_pin.sym} 520 480 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 520 450 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 450 0 0 {name=MOFFVBNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 420 0 1 {name=l83 lab=VBNC}
C {lab_pin.sym} 730 450 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 770 480 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 770 450 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MOFFVBCM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l87 lab=VBCM}
C {lab_pin.sym} 980 450 0 0 {name=l88 lab=ENB}
C {lab_pin.sym} 1020 480 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=l90 lab=VSS}
T {minimum switches: they only hold lines against leakage} 0 520 0 0 0.2 0.2 {}

T {estimated wire loads of the bias lines} 0 600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CWIREVBP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l91 lab=VBP}
C {lab_pin.sym} 0 730 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 700 0 0 {name=CWIREVBN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 670 0 1 {name=l93 lab=VBN}
C {lab_pin.sym} 150 730 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=CWIREVBPC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l95 lab=VBPC}
C {lab_pin.sym} 300 730 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 700 0 0 {name=CWIREVBNC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 670 0 1 {name=l97 lab=VBNC}
C {lab_pin.sym} 450 730 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=CWIREVBCM model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l99 lab=VBCM}
C {lab_pin.sym} 600 730 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CREPLICA model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l101 lab=replica_fold}
C {lab_pin.sym} 200 30 0 1 {name=l102 lab=VBPC}
T {0.25 pF holds the replica's source-gate voltage while a rail hold kicks VBPC, which otherwise lifts it to 0.443 V at ss, -40 C} 240 -60 0 0 0.2 0.2 {}
