v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=INP dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INN dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=OUTP dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=OUTN dir=out}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBP dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VBN dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VBPC dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=VBNC dir=in}
B 5 137.5 57.5 142.5 62.5 {name=VCMFB dir=in}
B 5 137.5 97.5 142.5 102.5 {name=PD dir=in}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
T {INP} -115 -107 0 0 0.15 0.15 {}
T {INN} -115 -67 0 0 0.15 0.15 {}
T {OUTP} 80 -107 0 0 0.15 0.15 {}
T {OUTN} 80 -67 0 0 0.15 0.15 {}
T {VBP} -115 -7 0 0 0.15 0.15 {}
T {VBN} -115 33 0 0 0.15 0.15 {}
T {VBPC} -115 73 0 0 0.15 0.15 {}
T {VBNC} -115 113 0 0 0.15 0.15 {}
T {VCMFB} 70 53 0 0 0.15 0.15 {}
T {PD} 95 93 0 0 0.15 0.15 {}
T {VDD} 5 -135 0 0 0.15 0.15 {}
T {VSS} 5 120 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 125 -155 0 0 0.2 0.2 {}
