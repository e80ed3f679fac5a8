v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=ENB dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=VBP dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=VBN dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VBPC dir=out}
B 5 137.5 37.5 142.5 42.5 {name=VBNC dir=out}
B 5 137.5 77.5 142.5 82.5 {name=VBCM dir=out}
L 4 -140 -40 -120 -40 {}
L 4 -140 40 -120 40 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 120 80 140 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
T {EN} -115 -47 0 0 0.15 0.15 {}
T {ENB} -115 33 0 0 0.15 0.15 {}
T {VBP} 85 -87 0 0 0.15 0.15 {}
T {VBN} 85 -47 0 0 0.15 0.15 {}
T {VBPC} 80 -7 0 0 0.15 0.15 {}
T {VBNC} 80 33 0 0 0.15 0.15 {}
T {VBCM} 80 73 0 0 0.15 0.15 {}
T {VDD} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 100 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 125 -135 0 0 0.2 0.2 {}
