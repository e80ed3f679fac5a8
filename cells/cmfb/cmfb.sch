v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the refresh capacitors sit on VCMO and VBCM during ph2, so the hold load is the sense capacitors alone} -640 -820 0 0 0.3 0.3 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -620 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -580 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=VCMO}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=VBCM}
C {opin.sym} -600 -460 0 0 {name=p7 lab=VCMFB}
C {ipin.sym} -600 -420 0 0 {name=p8 lab=PH1}
C {ipin.sym} -600 -380 0 0 {name=p9 lab=PH1B}
C {ipin.sym} -600 -340 0 0 {name=p10 lab=PH2}
C {ipin.sym} -600 -300 0 0 {name=p11 lab=PH2B}
C {ipin.sym} -600 -260 0 0 {name=p12 lab=RST}
C {ipin.sym} -600 -220 0 0 {name=p13 lab=RSTB}

C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CSENSEP model=cap_cmim w=8.17u l=8.17u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=VCMFB}
T {100 fF: 6% of the hold load, and a quarter of the VCMFB node} 20 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=CSENSEN model=cap_cmim w=8.17u l=8.17u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 400 -570 0 1 {name=l4 lab=VCMFB}
T {matches CSENSEP} 420 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CREFRESHP model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l5 lab=refresh_top_p}
C {lab_pin.sym} 0 -370 0 1 {name=l6 lab=refresh_bottom_p}
T {50 fF: half of CSENSEP, a third of the error per cycle} 20 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=CREFRESHN model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l7 lab=refresh_top_n}
C {lab_pin.sym} 400 -370 0 1 {name=l8 lab=refresh_bottom_n}
T {matches CREFRESHP} 420 -450 0 0 0.2 0.2 {}

T {refresh switches; small, since they only move 50 fF and inject onto VCMFB} 0 -300 0 0 0.25 0.25 {}
C {tgate/tgate.sym} 100 -200 0 0 {name=XTOPSAMPLEP wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 40 -220 0 0 {name=l9 lab=refresh_top_p}
C {lab_pin.sym} 160 -220 0 1 {name=l10 lab=OUTP}
C {lab_pin.sym} 40 -180 0 0 {name=l11 lab=PH1}
C {lab_pin.sym} 160 -180 0 1 {name=l12 lab=PH1B}
C {lab_pin.sym} 100 -260 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 100 -140 0 1 {name=l14 lab=VSS}
C {tgate/tgate.sym} 400 -200 0 0 {name=XBOTTOMSAMPLEP wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 340 -220 0 0 {name=l15 lab=refresh_bottom_p}
C {lab_pin.sym} 460 -220 0 1 {name=l16 lab=VCMFB}
C {lab_pin.sym} 340 -180 0 0 {name=l17 lab=PH1}
C {lab_pin.sym} 460 -180 0 1 {name=l18 lab=PH1B}
C {lab_pin.sym} 400 -260 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 400 -140 0 1 {name=l20 lab=VSS}
C {tgate/tgate.sym} 700 -200 0 0 {name=XTOPREFERENCEP wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 640 -220 0 0 {name=l21 lab=refresh_top_p}
C {lab_pin.sym} 760 -220 0 1 {name=l22 lab=VCMO}
C {lab_pin.sym} 640 -180 0 0 {name=l23 lab=PH2}
C {lab_pin.sym} 760 -180 0 1 {name=l24 lab=PH2B}
C {lab_pin.sym} 700 -260 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 700 -140 0 1 {name=l26 lab=VSS}
C {tgate/tgate.sym} 1000 -200 0 0 {name=XBOTTOMREFERENCEP wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 940 -220 0 0 {name=l27 lab=refresh_bottom_p}
C {lab_pin.sym} 1060 -220 0 1 {name=l28 lab=VBCM}
C {lab_pin.sym} 940 -180 0 0 {name=l29 lab=PH2}
C {lab_pin.sym} 1060 -180 0 1 {name=l30 lab=PH2B}
C {lab_pin.sym} 1000 -260 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1000 -140 0 1 {name=l32 lab=VSS}
C {tgate/tgate.sym} 100 0 0 0 {name=XTOPSAMPLEN wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 40 -20 0 0 {name=l33 lab=refresh_top_n}
C {lab_pin.sym} 160 -20 0 1 {name=l34 lab=OUTN}
C {lab_pin.sym} 40 20 0 0 {name=l35 lab=PH1}
C {lab_pin.sym} 160 20 0 1 {name=l36 lab=PH1B}
C {lab_pin.sym} 100 -60 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=l38 lab=VSS}
C {tgate/tgate.sym} 400 0 0 0 {name=XBOTTOMSAMPLEN wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 340 -20 0 0 {name=l39 lab=refresh_bottom_n}
C {lab_pin.sym} 460 -20 0 1 {name=l40 lab=VCMFB}
C {lab_pin.sym} 340 20 0 0 {name=l41 lab=PH1}
C {lab_pin.sym} 460 20 0 1 {name=l42 lab=PH1B}
C {lab_pin.sym} 400 -60 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 400 60 0 1 {name=l44 lab=VSS}
C {tgate/tgate.sym} 700 0 0 0 {name=XTOPREFERENCEN wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 640 -20 0 0 {name=l45 lab=refresh_top_n}
C {lab_pin.sym} 760 -20 0 1 {name=l46 lab=VCMO}
C {lab_pin.sym} 640 20 0 0 {name=l47 lab=PH2}
C {lab_pin.sym} 760 20 0 1 {name=l48 lab=PH2B}
C {lab_pin.sym} 700 -60 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 700 60 0 1 {name=l50 lab=VSS}
C {tgate/tgate.sym} 1000 0 0 0 {name=XBOTTOMREFERENCEN wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 940 -20 0 0 {name=l51 lab=refresh_bottom_n}
C {lab_pin.sym} 1060 -20 0 1 {name=l52 lab=VBCM}
C {lab_pin.sym} 940 20 0 0 {name=l53 lab=PH2}
C {lab_pin.sym} 1060 20 0 1 {name=l54 lab=PH2B}
C {lab_pin.sym} 1000 -60 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1000 60 0 1 {name=l56 lab=VSS}

T {reset switches; they hold both outputs at VCMO against the idle OTA in power-down} 0 120 0 0 0.25 0.25 {}
C {tgate/tgate.sym} 100 220 0 0 {name=XRESETP wn=1u wp=2u l=0.13u}
C {lab_pin.sym} 40 200 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 160 200 0 1 {name=l58 lab=VCMO}
C {lab_pin.sym} 40 240 0 0 {name=l59 lab=RST}
C {lab_pin.sym} 160 240 0 1 {name=l60 lab=RSTB}
C {lab_pin.sym} 100 160 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 100 280 0 1 {name=l62 lab=VSS}
C {tgate/tgate.sym} 400 220 0 0 {name=XRESETN wn=1u wp=2u l=0.13u}
C {lab_pin.sym} 340 200 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 460 200 0 1 {name=l64 lab=VCMO}
C {lab_pin.sym} 340 240 0 0 {name=l65 lab=RST}
C {lab_pin.sym} 460 240 0 1 {name=l66 lab=RSTB}
C {lab_pin.sym} 400 160 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 400 280 0 1 {name=l68 lab=VSS}
C {tgate/tgate.sym} 700 220 0 0 {name=XRESETFEEDBACK wn=1u wp=2u l=0.13u}
C {lab_pin.sym} 640 200 0 0 {name=l69 lab=VCMFB}
C {lab_pin.sym} 760 200 0 1 {name=l70 lab=VBCM}
C {lab_pin.sym} 640 240 0 0 {name=l71 lab=RST}
C {lab_pin.sym} 760 240 0 1 {name=l72 lab=RSTB}
C {lab_pin.sym} 700 160 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 700 280 0 1 {name=l74 lab=VSS}

