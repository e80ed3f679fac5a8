v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=PH1 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=PH1B dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=PH1E dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=PH1EB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PH2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PH2B dir=out}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
T {VDD} 5 -116 0 0 0.15 0.15 {}
T {VSS} 5 102 0 0 0.15 0.15 {}
T {CLK} -75 -46 0 0 0.15 0.15 {}
T {EN} -75 34 0 0 0.15 0.15 {}
T {PH1} 75 -106 0 1 0.15 0.15 {}
T {PH1B} 75 -86 0 1 0.15 0.15 {}
T {PH1E} 75 -46 0 1 0.15 0.15 {}
T {PH1EB} 75 -26 0 1 0.15 0.15 {}
T {PH2} 75 14 0 1 0.15 0.15 {}
T {PH2B} 75 34 0 1 0.15 0.15 {}
T {@symname} -30 60 0 0 0.2 0.2 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
