v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sizes are set per instance; fingers of at most 5 um keep the gate resistance and drain area low} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 20 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=\{l\} w=\{wn\} ng=\{max(1,floor(wn/5e-6+0.999))\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=\{l\} w=\{wp\} ng=\{max(1,floor(wp/5e-6+0.999))\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
