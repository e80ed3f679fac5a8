v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 120 -200 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
B 5 -142.5 -162.5 -137.5 -157.5 {name=INP dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=INN dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=OUTP dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=OUTN dir=out}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VBP dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VBPC dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VBNC dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=VCMO dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=VBCM dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=VCMFB dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=PH1 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=PH1B dir=in}
B 5 137.5 57.5 142.5 62.5 {name=PH2 dir=in}
B 5 137.5 97.5 142.5 102.5 {name=PH2B dir=in}
B 5 137.5 137.5 142.5 142.5 {name=RST dir=in}
B 5 137.5 177.5 142.5 182.5 {name=RSTB dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=PD dir=in}
L 4 -140 -160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 -140 140 -120 140 {}
L 4 -140 180 -120 180 {}
L 4 120 -160 140 -160 {}
L 4 120 -120 140 -120 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
L 4 120 140 140 140 {}
L 4 120 180 140 180 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
T {INP} -115 -167 0 0 0.15 0.15 {}
T {INN} -115 -127 0 0 0.15 0.15 {}
T {VBP} -115 -67 0 0 0.15 0.15 {}
T {VBN} -115 -27 0 0 0.15 0.15 {}
T {VBPC} -115 13 0 0 0.15 0.15 {}
T {VBNC} -115 53 0 0 0.15 0.15 {}
T {VCMO} -115 93 0 0 0.15 0.15 {}
T {VBCM} -115 133 0 0 0.15 0.15 {}
T {PD} -115 173 0 0 0.15 0.15 {}
T {OUTP} 80 -167 0 0 0.15 0.15 {}
T {OUTN} 80 -127 0 0 0.15 0.15 {}
T {VCMFB} 70 -67 0 0 0.15 0.15 {}
T {PH1} 90 -27 0 0 0.15 0.15 {}
T {PH1B} 80 13 0 0 0.15 0.15 {}
T {PH2} 90 53 0 0 0.15 0.15 {}
T {PH2B} 80 93 0 0 0.15 0.15 {}
T {RST} 90 133 0 0 0.15 0.15 {}
T {RSTB} 80 173 0 0 0.15 0.15 {}
T {VDD} 5 -195 0 0 0.15 0.15 {}
T {VSS} 5 180 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 125 -215 0 0 0.2 0.2 {}
