v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -700 -170 0 0 {name=p2 lab=INN}
C {iopin.sym} -700 -140 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -700 -110 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -700 -80 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -700 -50 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -700 -20 0 0 {name=p7 lab=VCMI}
C {iopin.sym} -700 10 0 0 {name=p8 lab=VCMO}
C {ipin.sym} -700 40 0 0 {name=p9 lab=PH1}
C {ipin.sym} -700 70 0 0 {name=p10 lab=PH1B}
C {ipin.sym} -700 100 0 0 {name=p11 lab=PH1E}
C {ipin.sym} -700 130 0 0 {name=p12 lab=PH1EB}
C {ipin.sym} -700 160 0 0 {name=p13 lab=PH2}
C {ipin.sym} -700 190 0 0 {name=p14 lab=PH2B}
C {ipin.sym} -700 220 0 0 {name=p15 lab=FB1}
C {ipin.sym} -700 250 0 0 {name=p16 lab=FB23}
C {iopin.sym} -700 280 0 0 {name=p17 lab=VDD}
C {iopin.sym} -700 310 0 0 {name=p18 lab=VSS}

T {S2 input switches, one per unit: each is a quarter of a 240u/480u switch for the whole 1.5 pF, so every unit tracks with the time constant of a single capacitor} -80 -160 0 0 0.2 0.2 {}
T {(Ron of one peaks near 530 Ohm just above mid-rail at ss, -40 C, 1.14 V, scaled from 790 Ohm at 40u/80u); driven by the sample buffer so that they close slowly} -80 -135 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 0 0 0 0 {name=xs2p0 wn=60u wp=120u l=0.13u}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 60 -20 0 1 {name=l2 lab=BOTP0}
C {lab_pin.sym} -60 20 0 0 {name=l3 lab=SAMPLE}
C {lab_pin.sym} 60 20 0 1 {name=l4 lab=SAMPLEB}
C {lab_pin.sym} 0 -60 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 0 60 0 0 {name=l6 lab=VSS}
C {tgate/tgate.sym} 200 0 0 0 {name=xs2p1 wn=60u wp=120u l=0.13u}
C {lab_pin.sym} 140 -20 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 260 -20 0 1 {name=l8 lab=BOTP1}
C {lab_pin.sym} 140 20 0 0 {name=l9 lab=SAMPLE}
C {lab_pin.sym} 260 20 0 1 {name=l10 lab=SAMPLEB}
C {lab_pin.sym} 200 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 200 60 0 0 {name=l12 lab=VSS}
C {tgate/tgate.sym} 400 0 0 0 {name=xs2p2 wn=60u wp=120u l=0.13u}
C {lab_pin.sym} 340 -20 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 460 -20 0 1 {name=l14 lab=BOTP2}
C {lab_pin.sym} 340 20 0 0 {name=l15 lab=SAMPLE}
C {lab_pin.sym} 460 20 0 1 {name=l16 lab=SAMPLEB}
C {lab_pin.sym} 400 -60 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 400 60 0 0 {name=l18 lab=VSS}
C {tgate/tgate.sym} 600 0 0 0 {name=xs2p3 wn=60u wp=120u l=0.13u}
C {lab_pin.sym} 540 -20 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 660 -20 0 1 {name=l20 lab=BOTP3}
C {lab_pin.sym} 540 20 0 0 {name=l21 lab=SAMPLE}
C {lab_pin.sym} 660 20 0 1 {name=l22 lab=SAMPLEB}
C {lab_pin.sym} 600 -60 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 600 60 0 0 {name=l24 lab=VSS}
C {tgate/tgate.sym} 0 200 0 0 {name=xs2n0 wn=60u wp=120u l=0.13u}
C {lab_pin.sym} -60 180 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 60 180 0 1 {name=l26 lab=BOTN0}
C {lab_pin.sym} -60 220 0 0 {name=l27 lab=SAMPLE}
C {lab_pin.sym} 60 220 0 1 {name=l28 lab=SAMPLEB}
C {lab_pin.sym} 0 140 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 0 260 0 0 {name=l30 lab=VSS}
C {tgate/tgate.sym} 200 200 0 0 {name=xs2n1 wn=60u wp=120u l=0.13u}
C {lab_pin.sym} 140 180 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 260 180 0 1 {name=l32 lab=BOTN1}
C {lab_pin.sym} 140 220 0 0 {name=l33 lab=SAMPLE}
C {lab_pin.sym} 260 220 0 1 {name=l34 lab=SAMPLEB}
C {lab_pin.sym} 200 140 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 200 260 0 0 {name=l36 lab=VSS}
C {tgate/tgate.sym} 400 200 0 0 {name=xs2n2 wn=60u wp=120u l=0.13u}
C {lab_pin.sym} 340 180 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 460 180 0 1 {name=l38 lab=BOTN2}
C {lab_pin.sym} 340 220 0 0 {name=l39 lab=SAMPLE}
C {lab_pin.sym} 460 220 0 1 {name=l40 lab=SAMPLEB}
C {lab_pin.sym} 400 140 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l42 lab=VSS}
C {tgate/tgate.sym} 600 200 0 0 {name=xs2n3 wn=60u wp=120u l=0.13u}
C {lab_pin.sym} 540 180 0 0 {name=l43 lab=INN}
C {lab_pin.sym} 660 180 0 1 {name=l44 lab=BOTN3}
C {lab_pin.sym} 540 220 0 0 {name=l45 lab=SAMPLE}
C {lab_pin.sym} 660 220 0 1 {name=l46 lab=SAMPLEB}
C {lab_pin.sym} 600 140 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 600 260 0 0 {name=l48 lab=VSS}

T {S3 flip-around switches, one per unit: 1.5 times the 10u/20u switch of a 0.25 pF unit, so each unit's pole stays where it was, far above the loop's unity gain} -80 340 0 0 0.2 0.2 {}
T {U0 always flips, U1 flips at gains 1 and 2 (HOLD1), U2 and U3 at gain 1 alone (HOLD23)} -80 365 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 0 500 0 0 {name=xs3p0 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} -60 480 0 0 {name=l49 lab=BOTP0}
C {lab_pin.sym} 60 480 0 1 {name=l50 lab=OUTP}
C {lab_pin.sym} -60 520 0 0 {name=l51 lab=HOLD}
C {lab_pin.sym} 60 520 0 1 {name=l52 lab=HOLDB}
C {lab_pin.sym} 0 440 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 0 560 0 0 {name=l54 lab=VSS}
C {tgate/tgate.sym} 200 500 0 0 {name=xs3p1 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 140 480 0 0 {name=l55 lab=BOTP1}
C {lab_pin.sym} 260 480 0 1 {name=l56 lab=OUTP}
C {lab_pin.sym} 140 520 0 0 {name=l57 lab=HOLD1}
C {lab_pin.sym} 260 520 0 1 {name=l58 lab=HOLD1B}
C {lab_pin.sym} 200 440 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 200 560 0 0 {name=l60 lab=VSS}
C {tgate/tgate.sym} 400 500 0 0 {name=xs3p2 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 340 480 0 0 {name=l61 lab=BOTP2}
C {lab_pin.sym} 460 480 0 1 {name=l62 lab=OUTP}
C {lab_pin.sym} 340 520 0 0 {name=l63 lab=HOLD23}
C {lab_pin.sym} 460 520 0 1 {name=l64 lab=HOLD23B}
C {lab_pin.sym} 400 440 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 400 560 0 0 {name=l66 lab=VSS}
C {tgate/tgate.sym} 600 500 0 0 {name=xs3p3 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 540 480 0 0 {name=l67 lab=BOTP3}
C {lab_pin.sym} 660 480 0 1 {name=l68 lab=OUTP}
C {lab_pin.sym} 540 520 0 0 {name=l69 lab=HOLD23}
C {lab_pin.sym} 660 520 0 1 {name=l70 lab=HOLD23B}
C {lab_pin.sym} 600 440 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 600 560 0 0 {name=l72 lab=VSS}
C {tgate/tgate.sym} 0 700 0 0 {name=xs3n0 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} -60 680 0 0 {name=l73 lab=BOTN0}
C {lab_pin.sym} 60 680 0 1 {name=l74 lab=OUTN}
C {lab_pin.sym} -60 720 0 0 {name=l75 lab=HOLD}
C {lab_pin.sym} 60 720 0 1 {name=l76 lab=HOLDB}
C {lab_pin.sym} 0 640 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 0 760 0 0 {name=l78 lab=VSS}
C {tgate/tgate.sym} 200 700 0 0 {name=xs3n1 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 140 680 0 0 {name=l79 lab=BOTN1}
C {lab_pin.sym} 260 680 0 1 {name=l80 lab=OUTN}
C {lab_pin.sym} 140 720 0 0 {name=l81 lab=HOLD1}
C {lab_pin.sym} 260 720 0 1 {name=l82 lab=HOLD1B}
C {lab_pin.sym} 200 640 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 200 760 0 0 {name=l84 lab=VSS}
C {tgate/tgate.sym} 400 700 0 0 {name=xs3n2 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 340 680 0 0 {name=l85 lab=BOTN2}
C {lab_pin.sym} 460 680 0 1 {name=l86 lab=OUTN}
C {lab_pin.sym} 340 720 0 0 {name=l87 lab=HOLD23}
C {lab_pin.sym} 460 720 0 1 {name=l88 lab=HOLD23B}
C {lab_pin.sym} 400 640 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 400 760 0 0 {name=l90 lab=VSS}
C {tgate/tgate.sym} 600 700 0 0 {name=xs3n3 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 540 680 0 0 {name=l91 lab=BOTN3}
C {lab_pin.sym} 660 680 0 1 {name=l92 lab=OUTN}
C {lab_pin.sym} 540 720 0 0 {name=l93 lab=HOLD23}
C {lab_pin.sym} 660 720 0 1 {name=l94 lab=HOLD23B}
C {lab_pin.sym} 600 640 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 600 760 0 0 {name=l96 lab=VSS}

T {S5 bottom-plate switches to VCMO, one per unit and the size of S3, so that a unit that does not flip hands its charge over as fast as a flipped unit settles} -80 840 0 0 0.2 0.2 {}
T {U0 always flips; its S5 has its gates held off, so that every bottom plate carries the same switch junctions} -80 865 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 0 1000 0 0 {name=xs5p0 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} -60 980 0 0 {name=l97 lab=BOTP0}
C {lab_pin.sym} 60 980 0 1 {name=l98 lab=VCMO}
C {lab_pin.sym} -60 1020 0 0 {name=l99 lab=PARK0}
C {lab_pin.sym} 60 1020 0 1 {name=l100 lab=PARK0B}
C {lab_pin.sym} 0 940 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 0 1060 0 0 {name=l102 lab=VSS}
C {tgate/tgate.sym} 200 1000 0 0 {name=xs5p1 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 140 980 0 0 {name=l103 lab=BOTP1}
C {lab_pin.sym} 260 980 0 1 {name=l104 lab=VCMO}
C {lab_pin.sym} 140 1020 0 0 {name=l105 lab=PARK1}
C {lab_pin.sym} 260 1020 0 1 {name=l106 lab=PARK1B}
C {lab_pin.sym} 200 940 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 200 1060 0 0 {name=l108 lab=VSS}
C {tgate/tgate.sym} 400 1000 0 0 {name=xs5p2 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 340 980 0 0 {name=l109 lab=BOTP2}
C {lab_pin.sym} 460 980 0 1 {name=l110 lab=VCMO}
C {lab_pin.sym} 340 1020 0 0 {name=l111 lab=PARK23}
C {lab_pin.sym} 460 1020 0 1 {name=l112 lab=PARK23B}
C {lab_pin.sym} 400 940 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 400 1060 0 0 {name=l114 lab=VSS}
C {tgate/tgate.sym} 600 1000 0 0 {name=xs5p3 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 540 980 0 0 {name=l115 lab=BOTP3}
C {lab_pin.sym} 660 980 0 1 {name=l116 lab=VCMO}
C {lab_pin.sym} 540 1020 0 0 {name=l117 lab=PARK23}
C {lab_pin.sym} 660 1020 0 1 {name=l118 lab=PARK23B}
C {lab_pin.sym} 600 940 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 600 1060 0 0 {name=l120 lab=VSS}
C {tgate/tgate.sym} 0 1200 0 0 {name=xs5n0 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} -60 1180 0 0 {name=l121 lab=BOTN0}
C {lab_pin.sym} 60 1180 0 1 {name=l122 lab=VCMO}
C {lab_pin.sym} -60 1220 0 0 {name=l123 lab=PARK0}
C {lab_pin.sym} 60 1220 0 1 {name=l124 lab=PARK0B}
C {lab_pin.sym} 0 1140 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 0 1260 0 0 {name=l126 lab=VSS}
C {tgate/tgate.sym} 200 1200 0 0 {name=xs5n1 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 140 1180 0 0 {name=l127 lab=BOTN1}
C {lab_pin.sym} 260 1180 0 1 {name=l128 lab=VCMO}
C {lab_pin.sym} 140 1220 0 0 {name=l129 lab=PARK1}
C {lab_pin.sym} 260 1220 0 1 {name=l130 lab=PARK1B}
C {lab_pin.sym} 200 1140 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 200 1260 0 0 {name=l132 lab=VSS}
C {tgate/tgate.sym} 400 1200 0 0 {name=xs5n2 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 340 1180 0 0 {name=l133 lab=BOTN2}
C {lab_pin.sym} 460 1180 0 1 {name=l134 lab=VCMO}
C {lab_pin.sym} 340 1220 0 0 {name=l135 lab=PARK23}
C {lab_pin.sym} 460 1220 0 1 {name=l136 lab=PARK23B}
C {lab_pin.sym} 400 1140 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 400 1260 0 0 {name=l138 lab=VSS}
C {tgate/tgate.sym} 600 1200 0 0 {name=xs5n3 wn=15u wp=30u l=0.13u}
C {lab_pin.sym} 540 1180 0 0 {name=l139 lab=BOTN3}
C {lab_pin.sym} 660 1180 0 1 {name=l140 lab=VCMO}
C {lab_pin.sym} 540 1220 0 0 {name=l141 lab=PARK23}
C {lab_pin.sym} 660 1220 0 1 {name=l142 lab=PARK23B}
C {lab_pin.sym} 600 1140 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 600 1260 0 0 {name=l144 lab=VSS}

T {S1 top-plate switches at VCMI = 0.56 V: about 0.9 kOhm at ss, -40 C, scaled with Cs from 20u/40u, so that they hold the summing node while S2 swings the bottom plates by up to the supply} -80 1340 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 0 1500 0 0 {name=xs1p wn=30u wp=60u l=0.13u}
C {lab_pin.sym} -60 1480 0 0 {name=l145 lab=SUMP}
C {lab_pin.sym} 60 1480 0 1 {name=l146 lab=VCMI}
C {lab_pin.sym} -60 1520 0 0 {name=l147 lab=PH1E}
C {lab_pin.sym} 60 1520 0 1 {name=l148 lab=PH1EB}
C {lab_pin.sym} 0 1440 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 0 1560 0 0 {name=l150 lab=VSS}
C {tgate/tgate.sym} 200 1500 0 0 {name=xs1n wn=30u wp=60u l=0.13u}
C {lab_pin.sym} 140 1480 0 0 {name=l151 lab=SUMN}
C {lab_pin.sym} 260 1480 0 1 {name=l152 lab=VCMI}
C {lab_pin.sym} 140 1520 0 0 {name=l153 lab=PH1E}
C {lab_pin.sym} 260 1520 0 1 {name=l154 lab=PH1EB}
C {lab_pin.sym} 200 1440 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 200 1560 0 0 {name=l156 lab=VSS}
T {S4 output short, 40u/80u: the ADC's switch closes about 0.3 ns before S1 opens and pulls the outputs apart towards the previous sample;} 400 1390 0 0 0.2 0.2 {}
T {the summing nodes would keep that kick as charge through the OTA, so S4 must hold the outputs together until S1 is open} 400 1415 0 0 0.2 0.2 {}
C {tgate/tgate.sym} 600 1500 0 0 {name=xs4 wn=40u wp=80u l=0.13u}
C {lab_pin.sym} 540 1480 0 0 {name=l157 lab=OUTP}
C {lab_pin.sym} 660 1480 0 1 {name=l158 lab=OUTN}
C {lab_pin.sym} 540 1520 0 0 {name=l159 lab=PH1}
C {lab_pin.sym} 660 1520 0 1 {name=l160 lab=PH1B}
C {lab_pin.sym} 600 1440 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 600 1560 0 0 {name=l162 lab=VSS}

T {Cs, four units of 0.375 pF per side: 15.76u square cap_cmim, the same geometry for every unit, so that the gain ratios follow the units' match} -80 1640 0 0 0.2 0.2 {}
T {1.5 pF in all: at gain 4 the OTA offset reaches the output times 4 + Cp/Cu, with about 1 pF of summing-node Cp, and at 2 pF the summing node moved further in a rail hold and the DTMOS inputs reached 0.49 V at ff} -80 1665 0 0 0.2 0.2 {}
T {the Metal5 plate (MINUS) is the bottom plate, since its larger parasitic then sits on a driven node} -80 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1780 0 0 {name=CSP0 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1750 0 0 {name=l163 lab=SUMP}
C {lab_pin.sym} 0 1810 0 0 {name=l164 lab=BOTP0}
C {sg13g2_pr/cap_cmim.sym} 600 1780 0 0 {name=CSN0 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1750 0 0 {name=l165 lab=SUMN}
C {lab_pin.sym} 600 1810 0 0 {name=l166 lab=BOTN0}
C {sg13g2_pr/cap_cmim.sym} 120 1780 0 0 {name=CSP1 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 120 1750 0 0 {name=l167 lab=SUMP}
C {lab_pin.sym} 120 1810 0 0 {name=l168 lab=BOTP1}
C {sg13g2_pr/cap_cmim.sym} 720 1780 0 0 {name=CSN1 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1750 0 0 {name=l169 lab=SUMN}
C {lab_pin.sym} 720 1810 0 0 {name=l170 lab=BOTN1}
C {sg13g2_pr/cap_cmim.sym} 240 1780 0 0 {name=CSP2 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1750 0 0 {name=l171 lab=SUMP}
C {lab_pin.sym} 240 1810 0 0 {name=l172 lab=BOTP2}
C {sg13g2_pr/cap_cmim.sym} 840 1780 0 0 {name=CSN2 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1750 0 0 {name=l173 lab=SUMN}
C {lab_pin.sym} 840 1810 0 0 {name=l174 lab=BOTN2}
C {sg13g2_pr/cap_cmim.sym} 360 1780 0 0 {name=CSP3 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1750 0 0 {name=l175 lab=SUMP}
C {lab_pin.sym} 360 1810 0 0 {name=l176 lab=BOTP3}
C {sg13g2_pr/cap_cmim.sym} 960 1780 0 0 {name=CSN3 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1750 0 0 {name=l177 lab=SUMN}
C {lab_pin.sym} 960 1810 0 0 {name=l178 lab=BOTN3}

T {hold buffer of U0: a weak pull-up on HOLD and a weak pull-down on HOLDB ramp S3 on over at least 2 ns, so the summing nodes move slowly enough for the DTMOS tails} -80 1900 0 0 0.2 0.2 {}
T {the strong devices open S3 within the non-overlap; every buffer device has 1.5 times the drive it had for 0.25 pF units, the weak ones by a shorter channel} -80 1925 0 0 0.2 0.2 {}
T {weak, 0.15u/0.67u: HOLD rises over about 6 ns (10-90%) at ss, -40 C} -220 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MHU l=0.67u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l179 lab=HOLD}
C {lab_pin.sym} -20 2000 0 0 {name=l180 lab=PH2B}
C {lab_pin.sym} 20 1970 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l182 lab=VDD}
T {strong: opens S3 within the non-overlap} -220 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=MHD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l183 lab=HOLD}
C {lab_pin.sym} -20 2140 0 0 {name=l184 lab=PH2B}
C {lab_pin.sym} 20 2170 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 20 2140 0 1 {name=l186 lab=VSS}
T {strong: opens S3 within the non-overlap} 260 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MHBU l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l187 lab=HOLDB}
C {lab_pin.sym} 380 2000 0 0 {name=l188 lab=PH2}
C {lab_pin.sym} 420 1970 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 420 2000 0 1 {name=l190 lab=VDD}
T {weak, 0.15u/1.33u: HOLDB falls over about 5 ns (10-90%) at ss, -40 C} 260 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2140 0 0 {name=MHBD l=1.33u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2110 0 1 {name=l191 lab=HOLDB}
C {lab_pin.sym} 380 2140 0 0 {name=l192 lab=PH2}
C {lab_pin.sym} 420 2170 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 420 2140 0 1 {name=l194 lab=VSS}

T {gain decode complements: FB1 and FB23 are static through every hold, so these need no speed} -80 2260 0 0 0.2 0.2 {}
T {minimum drive for a static gate load} -220 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MFB1U l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l195 lab=FB1B}
C {lab_pin.sym} -20 2340 0 0 {name=l196 lab=FB1}
C {lab_pin.sym} 20 2310 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 20 2340 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=MFB1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l199 lab=FB1B}
C {lab_pin.sym} -20 2480 0 0 {name=l200 lab=FB1}
C {lab_pin.sym} 20 2510 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 20 2480 0 1 {name=l202 lab=VSS}
T {as MFB1U and MFB1D} 260 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2340 0 0 {name=MFB23U l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l203 lab=FB23B}
C {lab_pin.sym} 380 2340 0 0 {name=l204 lab=FB23}
C {lab_pin.sym} 420 2310 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 420 2340 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2480 0 0 {name=MFB23D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2450 0 1 {name=l207 lab=FB23B}
C {lab_pin.sym} 380 2480 0 0 {name=l208 lab=FB23}
C {lab_pin.sym} 420 2510 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 420 2480 0 1 {name=l210 lab=VSS}

T {S3 buffer of U1: HOLD1 = ph2 and FB1 through a NOR of PH2B and FB1B, HOLD1B its complement through a NAND of PH2 and FB1} -80 2640 0 0 0.2 0.2 {}
T {static, 1.5u: conducts while the unit is selected, wide so that the weak device alone sets the edge} -220 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=MH1U1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 1 {name=l211 lab=HOLD1M}
C {lab_pin.sym} -20 2720 0 0 {name=l212 lab=FB1B}
C {lab_pin.sym} 20 2690 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 20 2720 0 1 {name=l214 lab=VDD}
T {weak, 0.15u/0.67u: HOLD1 rises as HOLD does} -220 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MH1U2 l=0.67u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l215 lab=HOLD1}
C {lab_pin.sym} -20 2860 0 0 {name=l216 lab=PH2B}
C {lab_pin.sym} 20 2830 0 1 {name=l217 lab=HOLD1M}
C {lab_pin.sym} 20 2860 0 1 {name=l218 lab=VDD}
T {strong: opens the switch within the non-overlap} -220 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MH1D1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l219 lab=HOLD1}
C {lab_pin.sym} -20 3000 0 0 {name=l220 lab=PH2B}
C {lab_pin.sym} 20 3030 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l222 lab=VSS}
T {small: keeps the switch open while the unit is not selected, set in ph1 alone} -220 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3140 0 0 {name=MH1D2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l223 lab=HOLD1}
C {lab_pin.sym} -20 3140 0 0 {name=l224 lab=FB1B}
C {lab_pin.sym} 20 3170 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 20 3140 0 1 {name=l226 lab=VSS}
T {strong: opens the switch within the non-overlap} 260 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2720 0 0 {name=MH1BU1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2750 0 1 {name=l227 lab=HOLD1B}
C {lab_pin.sym} 460 2720 0 0 {name=l228 lab=PH2}
C {lab_pin.sym} 500 2690 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 500 2720 0 1 {name=l230 lab=VDD}
T {small: keeps the switch open while the unit is not selected, set in ph1 alone} 260 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2860 0 0 {name=MH1BU2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2890 0 1 {name=l231 lab=HOLD1B}
C {lab_pin.sym} 460 2860 0 0 {name=l232 lab=FB1}
C {lab_pin.sym} 500 2830 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 500 2860 0 1 {name=l234 lab=VDD}
T {weak, 0.15u/1.33u: HOLD1B falls as HOLDB does} 260 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3000 0 0 {name=MH1BD1 l=1.33u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2970 0 1 {name=l235 lab=HOLD1B}
C {lab_pin.sym} 460 3000 0 0 {name=l236 lab=PH2}
C {lab_pin.sym} 500 3030 0 1 {name=l237 lab=HOLD1BM}
C {lab_pin.sym} 500 3000 0 1 {name=l238 lab=VSS}
T {static, 1.5u: conducts while the unit is selected, wide so that the weak device alone sets the edge} 260 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3140 0 0 {name=MH1BD2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3110 0 1 {name=l239 lab=HOLD1BM}
C {lab_pin.sym} 460 3140 0 0 {name=l240 lab=FB1}
C {lab_pin.sym} 500 3170 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 500 3140 0 1 {name=l242 lab=VSS}

T {S5 buffer of U1: PARK1 = ph2 and FB1B through a NOR of PH2B and FB1, PARK1B its complement through a NAND of PH2 and FB1B} 1120 2640 0 0 0.2 0.2 {}
T {static, 1.5u: conducts while the unit is selected, wide so that the weak device alone sets the edge} 980 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2720 0 0 {name=MP1U1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2750 0 1 {name=l243 lab=PARK1M}
C {lab_pin.sym} 1180 2720 0 0 {name=l244 lab=FB1}
C {lab_pin.sym} 1220 2690 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 1220 2720 0 1 {name=l246 lab=VDD}
T {weak, 0.15u/0.67u: PARK1 rises as HOLD does} 980 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=MP1U2 l=0.67u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2890 0 1 {name=l247 lab=PARK1}
C {lab_pin.sym} 1180 2860 0 0 {name=l248 lab=PH2B}
C {lab_pin.sym} 1220 2830 0 1 {name=l249 lab=PARK1M}
C {lab_pin.sym} 1220 2860 0 1 {name=l250 lab=VDD}
T {strong: opens the switch within the non-overlap} 980 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MP1D1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l251 lab=PARK1}
C {lab_pin.sym} 1180 3000 0 0 {name=l252 lab=PH2B}
C {lab_pin.sym} 1220 3030 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 1220 3000 0 1 {name=l254 lab=VSS}
T {small: keeps the switch open while the unit is not selected, set in ph1 alone} 980 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3140 0 0 {name=MP1D2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3110 0 1 {name=l255 lab=PARK1}
C {lab_pin.sym} 1180 3140 0 0 {name=l256 lab=FB1}
C {lab_pin.sym} 1220 3170 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 1220 3140 0 1 {name=l258 lab=VSS}
T {strong: opens the switch within the non-overlap} 1460 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2720 0 0 {name=MP1BU1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2750 0 1 {name=l259 lab=PARK1B}
C {lab_pin.sym} 1660 2720 0 0 {name=l260 lab=PH2}
C {lab_pin.sym} 1700 2690 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1700 2720 0 1 {name=l262 lab=VDD}
T {small: keeps the switch open while the unit is not selected, set in ph1 alone} 1460 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2860 0 0 {name=MP1BU2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2890 0 1 {name=l263 lab=PARK1B}
C {lab_pin.sym} 1660 2860 0 0 {name=l264 lab=FB1B}
C {lab_pin.sym} 1700 2830 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1700 2860 0 1 {name=l266 lab=VDD}
T {weak, 0.15u/1.33u: PARK1B falls as HOLDB does} 1460 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3000 0 0 {name=MP1BD1 l=1.33u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 1 {name=l267 lab=PARK1B}
C {lab_pin.sym} 1660 3000 0 0 {name=l268 lab=PH2}
C {lab_pin.sym} 1700 3030 0 1 {name=l269 lab=PARK1BM}
C {lab_pin.sym} 1700 3000 0 1 {name=l270 lab=VSS}
T {static, 1.5u: conducts while the unit is selected, wide so that the weak device alone sets the edge} 1460 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3140 0 0 {name=MP1BD2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3110 0 1 {name=l271 lab=PARK1BM}
C {lab_pin.sym} 1660 3140 0 0 {name=l272 lab=FB1B}
C {lab_pin.sym} 1700 3170 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 1700 3140 0 1 {name=l274 lab=VSS}

T {S3 buffer of U2 and U3: HOLD23 = ph2 and FB23 through a NOR of PH2B and FB23B, HOLD23B its complement through a NAND of PH2 and FB23} -80 3300 0 0 0.2 0.2 {}
T {static, 3u: conducts while the unit is selected, wide so that the weak device alone sets the edge, twice the U1 devices for two units' switches} -220 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MH23U1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 1 {name=l275 lab=HOLD23M}
C {lab_pin.sym} -20 3380 0 0 {name=l276 lab=FB23B}
C {lab_pin.sym} 20 3350 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 20 3380 0 1 {name=l278 lab=VDD}
T {weak, 0.3u/0.67u: HOLD23 rises as HOLD does} -220 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3520 0 0 {name=MH23U2 l=0.67u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 1 {name=l279 lab=HOLD23}
C {lab_pin.sym} -20 3520 0 0 {name=l280 lab=PH2B}
C {lab_pin.sym} 20 3490 0 1 {name=l281 lab=HOLD23M}
C {lab_pin.sym} 20 3520 0 1 {name=l282 lab=VDD}
T {strong: opens the switch within the non-overlap} -220 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3660 0 0 {name=MH23D1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l283 lab=HOLD23}
C {lab_pin.sym} -20 3660 0 0 {name=l284 lab=PH2B}
C {lab_pin.sym} 20 3690 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 20 3660 0 1 {name=l286 lab=VSS}
T {small: keeps the switch open while the unit is not selected, set in ph1 alone} -220 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MH23D2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l287 lab=HOLD23}
C {lab_pin.sym} -20 3800 0 0 {name=l288 lab=FB23B}
C {lab_pin.sym} 20 3830 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 20 3800 0 1 {name=l290 lab=VSS}
T {strong: opens the switch within the non-overlap} 260 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3380 0 0 {name=MH23BU1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3410 0 1 {name=l291 lab=HOLD23B}
C {lab_pin.sym} 460 3380 0 0 {name=l292 lab=PH2}
C {lab_pin.sym} 500 3350 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 500 3380 0 1 {name=l294 lab=VDD}
T {small: keeps the switch open while the unit is not selected, set in ph1 alone} 260 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3520 0 0 {name=MH23BU2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3550 0 1 {name=l295 lab=HOLD23B}
C {lab_pin.sym} 460 3520 0 0 {name=l296 lab=FB23}
C {lab_pin.sym} 500 3490 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 500 3520 0 1 {name=l298 lab=VDD}
T {weak, 0.3u/1.33u: HOLD23B falls as HOLDB does} 260 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3660 0 0 {name=MH23BD1 l=1.33u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3630 0 1 {name=l299 lab=HOLD23B}
C {lab_pin.sym} 460 3660 0 0 {name=l300 lab=PH2}
C {lab_pin.sym} 500 3690 0 1 {name=l301 lab=HOLD23BM}
C {lab_pin.sym} 500 3660 0 1 {name=l302 lab=VSS}
T {static, 3u: conducts while the unit is selected, wide so that the weak device alone sets the edge} 260 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3800 0 0 {name=MH23BD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3770 0 1 {name=l303 lab=HOLD23BM}
C {lab_pin.sym} 460 3800 0 0 {name=l304 lab=FB23}
C {lab_pin.sym} 500 3830 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 500 3800 0 1 {name=l306 lab=VSS}

T {S5 buffer of U2 and U3: PARK23 = ph2 and FB23B through a NOR of PH2B and FB23, PARK23B its complement through a NAND of PH2 and FB23B} 1120 3300 0 0 0.2 0.2 {}
T {static, 3u: conducts while the unit is selected, wide so that the weak device alone sets the edge, twice the U1 devices for two units' switches} 980 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3380 0 0 {name=MP23U1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3410 0 1 {name=l307 lab=PARK23M}
C {lab_pin.sym} 1180 3380 0 0 {name=l308 lab=FB23}
C {lab_pin.sym} 1220 3350 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 1220 3380 0 1 {name=l310 lab=VDD}
T {weak, 0.3u/0.67u: PARK23 rises as HOLD does} 980 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3520 0 0 {name=MP23U2 l=0.67u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3550 0 1 {name=l311 lab=PARK23}
C {lab_pin.sym} 1180 3520 0 0 {name=l312 lab=PH2B}
C {lab_pin.sym} 1220 3490 0 1 {name=l313 lab=PARK23M}
C {lab_pin.sym} 1220 3520 0 1 {name=l314 lab=VDD}
T {strong: opens the switch within the non-overlap} 980 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3660 0 0 {name=MP23D1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3630 0 1 {name=l315 lab=PARK23}
C {lab_pin.sym} 1180 3660 0 0 {name=l316 lab=PH2B}
C {lab_pin.sym} 1220 3690 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 1220 3660 0 1 {name=l318 lab=VSS}
T {small: keeps the switch open while the unit is not selected, set in ph1 alone} 980 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3800 0 0 {name=MP23D2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3770 0 1 {name=l319 lab=PARK23}
C {lab_pin.sym} 1180 3800 0 0 {name=l320 lab=FB23}
C {lab_pin.sym} 1220 3830 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 1220 3800 0 1 {name=l322 lab=VSS}
T {strong: opens the switch within the non-overlap} 1460 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3380 0 0 {name=MP23BU1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3410 0 1 {name=l323 lab=PARK23B}
C {lab_pin.sym} 1660 3380 0 0 {name=l324 lab=PH2}
C {lab_pin.sym} 1700 3350 0 1 {name=l325 lab=VDD}
C {lab_pin.sym} 1700 3380 0 1 {name=l326 lab=VDD}
T {small: keeps the switch open while the unit is not selected, set in ph1 alone} 1460 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3520 0 0 {name=MP23BU2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3550 0 1 {name=l327 lab=PARK23B}
C {lab_pin.sym} 1660 3520 0 0 {name=l328 lab=FB23B}
C {lab_pin.sym} 1700 3490 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 1700 3520 0 1 {name=l330 lab=VDD}
T {weak, 0.3u/1.33u: PARK23B falls as HOLDB does} 1460 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3660 0 0 {name=MP23BD1 l=1.33u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3630 0 1 {name=l331 lab=PARK23B}
C {lab_pin.sym} 1660 3660 0 0 {name=l332 lab=PH2}
C {lab_pin.sym} 1700 3690 0 1 {name=l333 lab=PARK23BM}
C {lab_pin.sym} 1700 3660 0 1 {name=l334 lab=VSS}
T {static, 3u: conducts while the unit is selected, wide so that the weak device alone sets the edge} 1460 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3800 0 0 {name=MP23BD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3770 0 1 {name=l335 lab=PARK23BM}
C {lab_pin.sym} 1660 3800 0 0 {name=l336 lab=FB23B}
C {lab_pin.sym} 1700 3830 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 1700 3800 0 1 {name=l338 lab=VSS}

T {estimated wire loads: each unit's bottom plate is a short local route, while the summing nodes, the outputs and the sample lines run across the array} -80 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4050 0 0 {name=CWBP0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4020 0 0 {name=l339 lab=BOTP0}
C {lab_pin.sym} 0 4080 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 4050 0 0 {name=CWBP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 4020 0 0 {name=l341 lab=BOTP1}
C {lab_pin.sym} 120 4080 0 0 {name=l342 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 4050 0 0 {name=CWBP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 4020 0 0 {name=l343 lab=BOTP2}
C {lab_pin.sym} 240 4080 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 4050 0 0 {name=CWBP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 4020 0 0 {name=l345 lab=BOTP3}
C {lab_pin.sym} 360 4080 0 0 {name=l346 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 4050 0 0 {name=CWBN0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 4020 0 0 {name=l347 lab=BOTN0}
C {lab_pin.sym} 480 4080 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 4050 0 0 {name=CWBN1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 4020 0 0 {name=l349 lab=BOTN1}
C {lab_pin.sym} 600 4080 0 0 {name=l350 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 4050 0 0 {name=CWBN2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 4020 0 0 {name=l351 lab=BOTN2}
C {lab_pin.sym} 720 4080 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 4050 0 0 {name=CWBN3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 4020 0 0 {name=l353 lab=BOTN3}
C {lab_pin.sym} 840 4080 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 4050 0 0 {name=CWSP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 960 4020 0 0 {name=l355 lab=SUMP}
C {lab_pin.sym} 960 4080 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 4050 0 0 {name=CWSN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1080 4020 0 0 {name=l357 lab=SUMN}
C {lab_pin.sym} 1080 4080 0 0 {name=l358 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 4050 0 0 {name=CWOP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 4020 0 0 {name=l359 lab=OUTP}
C {lab_pin.sym} 1200 4080 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 4050 0 0 {name=CWON model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1320 4020 0 0 {name=l361 lab=OUTN}
C {lab_pin.sym} 1320 4080 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=CWS model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l363 lab=SAMPLE}
C {lab_pin.sym} 0 4230 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 4200 0 0 {name=CWSB model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 120 4170 0 0 {name=l365 lab=SAMPLEB}
C {lab_pin.sym} 120 4230 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 4200 0 0 {name=CWH model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 4170 0 0 {name=l367 lab=HOLD}
C {lab_pin.sym} 240 4230 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 4200 0 0 {name=CWHB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 4170 0 0 {name=l369 lab=HOLDB}
C {lab_pin.sym} 360 4230 0 0 {name=l370 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 4200 0 0 {name=CWH1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 4170 0 0 {name=l371 lab=HOLD1}
C {lab_pin.sym} 480 4230 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 4200 0 0 {name=CWH1B model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 4170 0 0 {name=l373 lab=HOLD1B}
C {lab_pin.sym} 600 4230 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 4200 0 0 {name=CWP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 4170 0 0 {name=l375 lab=PARK1}
C {lab_pin.sym} 720 4230 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 4200 0 0 {name=CWP1B model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 4170 0 0 {name=l377 lab=PARK1B}
C {lab_pin.sym} 840 4230 0 0 {name=l378 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 4200 0 0 {name=CWH23 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 4170 0 0 {name=l379 lab=HOLD23}
C {lab_pin.sym} 960 4230 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 4200 0 0 {name=CWH23B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 4170 0 0 {name=l381 lab=HOLD23B}
C {lab_pin.sym} 1080 4230 0 0 {name=l382 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 4200 0 0 {name=CWP23 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 4170 0 0 {name=l383 lab=PARK23}
C {lab_pin.sym} 1200 4230 0 0 {name=l384 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 4200 0 0 {name=CWP23B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 4170 0 0 {name=l385 lab=PARK23B}
C {lab_pin.sym} 1320 4230 0 0 {name=l386 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4350 0 0 {name=CWFB1B model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4320 0 0 {name=l387 lab=FB1B}
C {lab_pin.sym} 0 4380 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 4350 0 0 {name=CWFB23B model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 4320 0 0 {name=l389 lab=FB23B}
C {lab_pin.sym} 120 4380 0 0 {name=l390 lab=VSS}

T {sample buffer: as the hold buffer, it ramps S2 on over about 5 ns, so that S1, closed at the fast ph1e edge, holds the summing node} -80 4500 0 0 0.2 0.2 {}
T {while the bottom plates swing; the strong devices open S2 about 0.1 ns after ph1 falls at ss, -40 C, about 1.2 ns after ph1e has opened S1} -80 4525 0 0 0.2 0.2 {}
T {weak, l=0.67u: SAMPLE rises over about 5.8 ns (10-90%) at ss, -40 C} -220 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4600 0 0 {name=MSU l=0.67u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4630 0 1 {name=l391 lab=SAMPLE}
C {lab_pin.sym} -20 4600 0 0 {name=l392 lab=PH1B}
C {lab_pin.sym} 20 4570 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 20 4600 0 1 {name=l394 lab=VDD}
T {strong: opens S2 at the end of ph1} -220 4700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4740 0 0 {name=MSD l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4710 0 1 {name=l395 lab=SAMPLE}
C {lab_pin.sym} -20 4740 0 0 {name=l396 lab=PH1B}
C {lab_pin.sym} 20 4770 0 1 {name=l397 lab=VSS}
C {lab_pin.sym} 20 4740 0 1 {name=l398 lab=VSS}
T {strong: opens S2 at the end of ph1} 260 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4600 0 0 {name=MSBU l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4630 0 1 {name=l399 lab=SAMPLEB}
C {lab_pin.sym} 380 4600 0 0 {name=l400 lab=PH1}
C {lab_pin.sym} 420 4570 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 420 4600 0 1 {name=l402 lab=VDD}
T {weak, l=0.67u: SAMPLEB falls over about 4.7 ns (10-90%) at ss, -40 C} 260 4700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4740 0 0 {name=MSBD l=0.67u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4710 0 1 {name=l403 lab=SAMPLEB}
C {lab_pin.sym} 380 4740 0 0 {name=l404 lab=PH1}
C {lab_pin.sym} 420 4770 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 420 4740 0 1 {name=l406 lab=VSS}

T {off level of U0's S5: its PMOS gate is a net of its own rather than VDD, since a PMOS whose gate and body share a net is a DTMOS connection} 980 2260 0 0 0.2 0.2 {}
T {and would carry junction leakage against no drain current} 980 2285 0 0 0.2 0.2 {}
T {holds PARK0B high; it drives a static gate, so minimum size would do, and 0.75u came with the scaling of the buffers} 980 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2360 0 0 {name=MPARK0U l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2390 0 1 {name=l407 lab=PARK0B}
C {lab_pin.sym} 1180 2360 0 0 {name=l408 lab=VSS}
C {lab_pin.sym} 1220 2330 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 1220 2360 0 1 {name=l410 lab=VDD}
T {holds PARK0 low; as the device that holds PARK0B} 980 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2480 0 0 {name=MPARK0D l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2450 0 1 {name=l411 lab=PARK0}
C {lab_pin.sym} 1180 2480 0 0 {name=l412 lab=VDD}
C {lab_pin.sym} 1220 2510 0 1 {name=l413 lab=VSS}
C {lab_pin.sym} 1220 2480 0 1 {name=l414 lab=VSS}
