v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=INN}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=VCMI}
C {ipin.sym} -500 10 0 0 {name=p8 lab=PH1}
C {ipin.sym} -500 40 0 0 {name=p9 lab=PH1B}
C {ipin.sym} -500 70 0 0 {name=p10 lab=PH1E}
C {ipin.sym} -500 100 0 0 {name=p11 lab=PH1EB}
C {ipin.sym} -500 130 0 0 {name=p12 lab=PH2}
C {ipin.sym} -500 160 0 0 {name=p13 lab=PH2B}
C {iopin.sym} -500 190 0 0 {name=p14 lab=VDD}
C {iopin.sym} -500 220 0 0 {name=p15 lab=VSS}

T {S2 input switches: Ron peaks near 190 Ohm just above mid-rail at ss, -40 C, 1.14 V and falls to 16 Ohm at full scale, so the tracking time constant with Cs moves by about 0.2 ns over the swing; driven by the sample buffer so that they close slowly} -80 -160 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 0 0 0 0 {name=xs2p wn=160u wp=320u l=0.13u}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 60 -20 0 1 {name=l2 lab=BOTP}
C {lab_pin.sym} -60 20 0 0 {name=l3 lab=SAMPLE}
C {lab_pin.sym} 60 20 0 1 {name=l4 lab=SAMPLEB}
C {lab_pin.sym} 0 -60 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 0 60 0 0 {name=l6 lab=VSS}
C {tgate/tgate.sym} 0 200 0 0 {name=xs2n wn=160u wp=320u l=0.13u}
C {lab_pin.sym} -60 180 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 60 180 0 1 {name=l8 lab=BOTN}
C {lab_pin.sym} -60 220 0 0 {name=l9 lab=SAMPLE}
C {lab_pin.sym} 60 220 0 1 {name=l10 lab=SAMPLEB}
C {lab_pin.sym} 0 140 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 0 260 0 0 {name=l12 lab=VSS}

T {S1 top-plate switches at VCMI = 0.56 V: about 1.3 kOhm at ss, -40 C, so that they hold the summing node while S2 swings the bottom plate by up to the supply} 320 -160 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 400 0 0 0 {name=xs1p wn=20u wp=40u l=0.13u}
C {lab_pin.sym} 340 -20 0 0 {name=l13 lab=SUMP}
C {lab_pin.sym} 460 -20 0 1 {name=l14 lab=VCMI}
C {lab_pin.sym} 340 20 0 0 {name=l15 lab=PH1E}
C {lab_pin.sym} 460 20 0 1 {name=l16 lab=PH1EB}
C {lab_pin.sym} 400 -60 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 400 60 0 0 {name=l18 lab=VSS}
C {tgate/tgate.sym} 400 200 0 0 {name=xs1n wn=20u wp=40u l=0.13u}
C {lab_pin.sym} 340 180 0 0 {name=l19 lab=SUMN}
C {lab_pin.sym} 460 180 0 1 {name=l20 lab=VCMI}
C {lab_pin.sym} 340 220 0 0 {name=l21 lab=PH1E}
C {lab_pin.sym} 460 220 0 1 {name=l22 lab=PH1EB}
C {lab_pin.sym} 400 140 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l24 lab=VSS}

T {S3 flip-around switches: their resistance adds a pole far above the loop's unity gain} 720 -160 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 800 0 0 0 {name=xs3p wn=40u wp=80u l=0.13u}
C {lab_pin.sym} 740 -20 0 0 {name=l25 lab=BOTP}
C {lab_pin.sym} 860 -20 0 1 {name=l26 lab=OUTP}
C {lab_pin.sym} 740 20 0 0 {name=l27 lab=HOLD}
C {lab_pin.sym} 860 20 0 1 {name=l28 lab=HOLDB}
C {lab_pin.sym} 800 -60 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 800 60 0 0 {name=l30 lab=VSS}
C {tgate/tgate.sym} 800 200 0 0 {name=xs3n wn=40u wp=80u l=0.13u}
C {lab_pin.sym} 740 180 0 0 {name=l31 lab=BOTN}
C {lab_pin.sym} 860 180 0 1 {name=l32 lab=OUTN}
C {lab_pin.sym} 740 220 0 0 {name=l33 lab=HOLD}
C {lab_pin.sym} 860 220 0 1 {name=l34 lab=HOLDB}
C {lab_pin.sym} 800 140 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=VSS}

T {S4 output short: the outputs sit near VCMO and only need to meet within ph1} -80 340 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 0 450 0 0 {name=xs4 wn=10u wp=20u l=0.13u}
C {lab_pin.sym} -60 430 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 60 430 0 1 {name=l38 lab=OUTN}
C {lab_pin.sym} -60 470 0 0 {name=l39 lab=PH1}
C {lab_pin.sym} 60 470 0 1 {name=l40 lab=PH1B}
C {lab_pin.sym} 0 390 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 0 510 0 0 {name=l42 lab=VSS}

T {Cs 1.0 pF per side, since at 2 pF the summing node moved further in a rail hold and the DTMOS inputs reached 0.49 V at ff; the Metal5 plate (MINUS) is the bottom plate, since its larger parasitic then sits on a driven node} 320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 450 0 0 {name=CSP model=cap_cmim w=25.84u l=25.84u m=1 spiceprefix=X}
C {lab_pin.sym} 400 420 0 0 {name=l43 lab=SUMP}
C {lab_pin.sym} 400 480 0 0 {name=l44 lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 560 450 0 0 {name=CSN model=cap_cmim w=25.84u l=25.84u m=1 spiceprefix=X}
C {lab_pin.sym} 560 420 0 0 {name=l45 lab=SUMN}
C {lab_pin.sym} 560 480 0 0 {name=l46 lab=BOTN}

T {hold buffer: a weak pull-up on HOLD and a weak pull-down on HOLDB ramp S3 on over at least 2 ns, so the summing nodes move slowly enough for the DTMOS tails; the strong devices open S3 within 60 ps of ph2 falling} -80 600 0 0 0.2 0.2 {}
T {weak, l=1u: HOLD rises over about 8 ns (10-90%) at ss, -40 C, which keeps the hold-start kick after a rail hold off the DTMOS inputs} -220 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MHU l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l47 lab=HOLD}
C {lab_pin.sym} -20 700 0 0 {name=l48 lab=PH2B}
C {lab_pin.sym} 20 670 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l50 lab=VDD}
T {strong: opens S3 within the non-overlap} -220 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MHD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=HOLD}
C {lab_pin.sym} -20 840 0 0 {name=l52 lab=PH2B}
C {lab_pin.sym} 20 870 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l54 lab=VSS}
T {strong: opens S3 within the non-overlap} 260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MHBU l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l55 lab=HOLDB}
C {lab_pin.sym} 380 700 0 0 {name=l56 lab=PH2}
C {lab_pin.sym} 420 670 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 420 700 0 1 {name=l58 lab=VDD}
T {weak, l=1u: HOLDB falls over about 4 ns (10-90%) at ss, -40 C} 260 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MHBD l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l59 lab=HOLDB}
C {lab_pin.sym} 380 840 0 0 {name=l60 lab=PH2}
C {lab_pin.sym} 420 870 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 420 840 0 1 {name=l62 lab=VSS}

T {estimated wire loads} -80 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1050 0 0 {name=CWBP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l63 lab=BOTP}
C {lab_pin.sym} 0 1080 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 1050 0 0 {name=CWBN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 1020 0 0 {name=l65 lab=BOTN}
C {lab_pin.sym} 120 1080 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1050 0 0 {name=CWSP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 1020 0 0 {name=l67 lab=SUMP}
C {lab_pin.sym} 240 1080 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 1050 0 0 {name=CWSN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 1020 0 0 {name=l69 lab=SUMN}
C {lab_pin.sym} 360 1080 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1050 0 0 {name=CWOP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 1020 0 0 {name=l71 lab=OUTP}
C {lab_pin.sym} 480 1080 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1050 0 0 {name=CWON model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1020 0 0 {name=l73 lab=OUTN}
C {lab_pin.sym} 600 1080 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1050 0 0 {name=CWH model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 1020 0 0 {name=l75 lab=HOLD}
C {lab_pin.sym} 720 1080 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1050 0 0 {name=CWHB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 1020 0 0 {name=l77 lab=HOLDB}
C {lab_pin.sym} 840 1080 0 0 {name=l78 lab=VSS}

T {sample buffer: as the hold buffer, it ramps S2 on over about 5 ns, so that S1, closed at the fast ph1e edge, holds the summing node} -80 1200 0 0 0.2 0.2 {}
T {while the bottom plate swings; the strong devices open S2 about 0.1 ns after ph1 falls at ss, -40 C, about 1.1 ns after ph1e has opened S1} -80 1225 0 0 0.2 0.2 {}
T {weak, l=1u: SAMPLE rises over about 5.4 ns (10-90%) at ss, -40 C} -220 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MSU l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l79 lab=SAMPLE}
C {lab_pin.sym} -20 1300 0 0 {name=l80 lab=PH1B}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l82 lab=VDD}
T {strong: opens S2 at the end of ph1} -220 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MSD l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l83 lab=SAMPLE}
C {lab_pin.sym} -20 1440 0 0 {name=l84 lab=PH1B}
C {lab_pin.sym} 20 1470 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l86 lab=VSS}
T {strong: opens S2 at the end of ph1} 260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MSBU l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l87 lab=SAMPLEB}
C {lab_pin.sym} 380 1300 0 0 {name=l88 lab=PH1}
C {lab_pin.sym} 420 1270 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 420 1300 0 1 {name=l90 lab=VDD}
T {weak, l=1u: SAMPLEB falls over about 5 ns (10-90%) at ss, -40 C} 260 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MSBD l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l91 lab=SAMPLEB}
C {lab_pin.sym} 380 1440 0 0 {name=l92 lab=PH1}
C {lab_pin.sym} 420 1470 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 420 1440 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1050 0 0 {name=CWS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 1020 0 0 {name=l95 lab=SAMPLE}
C {lab_pin.sym} 960 1080 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 1050 0 0 {name=CWSB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 1020 0 0 {name=l97 lab=SAMPLEB}
C {lab_pin.sym} 1080 1080 0 0 {name=l98 lab=VSS}
