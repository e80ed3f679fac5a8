v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCMFB is a port only so that a testbench can open the common-mode loop} -640 -420 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -140 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=VBP}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=VBN}
C {ipin.sym} -600 20 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -600 60 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -600 100 0 0 {name=p11 lab=VCMO}
C {ipin.sym} -600 140 0 0 {name=p12 lab=VBCM}
C {iopin.sym} -600 180 0 0 {name=p13 lab=VCMFB}
C {ipin.sym} -600 220 0 0 {name=p14 lab=PH1}
C {ipin.sym} -600 260 0 0 {name=p15 lab=PH1B}
C {ipin.sym} -600 300 0 0 {name=p16 lab=PH2}
C {ipin.sym} -600 340 0 0 {name=p17 lab=PH2B}
C {ipin.sym} -600 380 0 0 {name=p18 lab=RST}
C {ipin.sym} -600 420 0 0 {name=p19 lab=RSTB}
C {ipin.sym} -600 460 0 0 {name=p20 lab=PD}

C {ota/ota.sym} 0 0 0 0 {name=XOTA}
C {lab_pin.sym} 0 -160 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 160 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -140 -100 0 0 {name=l3 lab=INP}
C {lab_pin.sym} -140 -60 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 140 -100 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 140 -60 0 1 {name=l6 lab=OUTN}
C {lab_pin.sym} -140 0 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} -140 40 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} -140 80 0 0 {name=l9 lab=VBPC}
C {lab_pin.sym} -140 120 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 140 60 0 1 {name=l11 lab=VCMFB}
C {lab_pin.sym} 140 100 0 1 {name=l12 lab=PD}

C {cmfb/cmfb.sym} 600 0 0 0 {name=XCMFB}
C {lab_pin.sym} 600 -180 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 600 180 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 460 -120 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 460 -80 0 0 {name=l16 lab=OUTN}
C {lab_pin.sym} 460 -40 0 0 {name=l17 lab=VCMO}
C {lab_pin.sym} 460 0 0 0 {name=l18 lab=VBCM}
C {lab_pin.sym} 740 -120 0 1 {name=l19 lab=VCMFB}
C {lab_pin.sym} 460 40 0 0 {name=l20 lab=PH1}
C {lab_pin.sym} 460 80 0 0 {name=l21 lab=PH1B}
C {lab_pin.sym} 460 120 0 0 {name=l22 lab=PH2}
C {lab_pin.sym} 740 0 0 1 {name=l23 lab=PH2B}
C {lab_pin.sym} 740 80 0 1 {name=l24 lab=RST}
C {lab_pin.sym} 740 120 0 1 {name=l25 lab=RSTB}
