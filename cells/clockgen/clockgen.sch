v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=CLK}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=EN}
C {opin.sym} -500 -80 0 0 {name=p5 lab=PH1}
C {opin.sym} -500 -50 0 0 {name=p6 lab=PH1B}
C {opin.sym} -500 -20 0 0 {name=p7 lab=PH1E}
C {opin.sym} -500 10 0 0 {name=p8 lab=PH1EB}
C {opin.sym} -500 40 0 0 {name=p9 lab=PH2}
C {opin.sym} -500 70 0 0 {name=p10 lab=PH2B}

T {glitch-free enable on the inverted clock: a closed gate holds REQ2 low, which rests the phases in ph1} -100 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -100 0 0 {name=xclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -100 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 -100 0 1 {name=l2 lab=CLKB}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 200 -90 0 0 {name=xgate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -100 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 110 -80 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 290 -100 0 1 {name=l5 lab=REQ2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -100 0 0 {name=xrequest VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 -100 0 0 {name=l6 lab=REQ2}
C {lab_pin.sym} 440 -100 0 1 {name=l7 lab=REQ1}

T {non-overlap latch: each phase waits for the other's driven output, so the buffer delay adds to the gap} -100 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 50 0 0 {name=xlatch1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 30 0 0 {name=l8 lab=REQ1}
C {lab_pin.sym} -60 70 0 0 {name=l9 lab=DONE2}
C {lab_pin.sym} 60 50 0 1 {name=l10 lab=START1B}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 150 0 0 {name=xlatch2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 130 0 0 {name=l11 lab=REQ2}
C {lab_pin.sym} -60 170 0 0 {name=l12 lab=DONE1}
C {lab_pin.sym} 60 150 0 1 {name=l13 lab=START2B}
T {two delay gates each way set the non-overlap: 0.74 ns at ff, 85 C against 0.5 ns, and at most 1.09 ns at ss, -40 C} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 50 0 0 {name=xwait1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 50 0 0 {name=l14 lab=PH1B}
C {lab_pin.sym} 340 50 0 1 {name=l59 lab=WAIT1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 50 0 0 {name=xdone1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 50 0 0 {name=l60 lab=WAIT1}
C {lab_pin.sym} 540 50 0 1 {name=l15 lab=DONE1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 150 0 0 {name=xwait2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 150 0 0 {name=l16 lab=PH2B}
C {lab_pin.sym} 340 150 0 1 {name=l61 lab=WAIT2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 150 0 0 {name=xdone2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 150 0 0 {name=l62 lab=WAIT2}
C {lab_pin.sym} 540 150 0 1 {name=l17 lab=DONE2}

T {ph1e: drives S1 of both sides, 2 x (10u + 20u)} -100 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 300 0 0 {name=xearly VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l18 lab=START1B}
C {lab_pin.sym} 40 300 0 1 {name=l19 lab=EARLY}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 300 0 0 {name=xph1eb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 300 0 0 {name=l20 lab=EARLY}
C {lab_pin.sym} 240 300 0 1 {name=l21 lab=PH1EB}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 300 0 0 {name=xph1e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 300 0 0 {name=l22 lab=EARLY}
C {lab_pin.sym} 440 300 0 1 {name=l23 lab=PH1E}

T {ph1: rises with ph1e and falls after it through two delay gates, 0.79 ns to 1.08 ns over the corners} -100 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -200 450 0 0 {name=xlead1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 450 0 0 {name=l24 lab=EARLY}
C {lab_pin.sym} -160 450 0 1 {name=l57 lab=MIDDLE}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 450 0 0 {name=xlead2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 450 0 0 {name=l58 lab=MIDDLE}
C {lab_pin.sym} 40 450 0 1 {name=l25 lab=LATE}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 460 0 0 {name=xstretch VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 440 0 0 {name=l26 lab=EARLY}
C {lab_pin.sym} 140 480 0 0 {name=l27 lab=LATE}
C {lab_pin.sym} 260 460 0 1 {name=l28 lab=SAMPLEB}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 460 0 0 {name=xsample VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 460 0 0 {name=l29 lab=SAMPLEB}
C {lab_pin.sym} 440 460 0 1 {name=l30 lab=SAMPLE}
T {ph1 drivers: S2 of both sides and S4, 90u of NMOS and 180u of PMOS, and the cmfb switches; inv_8 gives edges near 0.3 ns there and half the standby leakage of inv_16} -100 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 600 0 0 {name=xph1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 600 0 0 {name=l31 lab=SAMPLE}
C {lab_pin.sym} 40 600 0 1 {name=l32 lab=PH1B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 600 0 0 {name=xsampler VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 600 0 0 {name=l33 lab=SAMPLE}
C {lab_pin.sym} 240 600 0 1 {name=l34 lab=SAMPLEN}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 400 600 0 0 {name=xph1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 600 0 0 {name=l35 lab=SAMPLEN}
C {lab_pin.sym} 440 600 0 1 {name=l36 lab=PH1}

T {ph2 drivers: the S3 hold buffers and the cmfb switches} -100 690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 750 0 0 {name=xhold VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 750 0 0 {name=l37 lab=START2B}
C {lab_pin.sym} 40 750 0 1 {name=l38 lab=HOLD}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 750 0 0 {name=xph2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 750 0 0 {name=l39 lab=HOLD}
C {lab_pin.sym} 240 750 0 1 {name=l40 lab=PH2B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 750 0 0 {name=xholder VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 750 0 0 {name=l41 lab=HOLD}
C {lab_pin.sym} 440 750 0 1 {name=l42 lab=HOLDN}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 750 0 0 {name=xph2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 750 0 0 {name=l43 lab=HOLDN}
C {lab_pin.sym} 640 750 0 1 {name=l44 lab=PH2}

T {estimated wire loads of the phase lines} -100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CWPH1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l45 lab=PH1}
C {lab_pin.sym} 0 930 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 900 0 0 {name=CWPH1B model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=l47 lab=PH1B}
C {lab_pin.sym} 120 930 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 900 0 0 {name=CWPH1E model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 870 0 0 {name=l49 lab=PH1E}
C {lab_pin.sym} 240 930 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 900 0 0 {name=CWPH1EB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 360 870 0 0 {name=l51 lab=PH1EB}
C {lab_pin.sym} 360 930 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 900 0 0 {name=CWPH2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l53 lab=PH2}
C {lab_pin.sym} 480 930 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CWPH2B model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l55 lab=PH2B}
C {lab_pin.sym} 600 930 0 0 {name=l56 lab=VSS}
