v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=OUTP dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=OUTN dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VCMO dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBCM dir=in}
B 5 137.5 -122.5 142.5 -117.5 {name=VCMFB dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=PH1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=PH1B dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=PH2 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=PH2B dir=in}
B 5 137.5 77.5 142.5 82.5 {name=RST dir=in}
B 5 137.5 117.5 142.5 122.5 {name=RSTB dir=in}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 120 -120 140 -120 {}
L 4 120 0 140 0 {}
L 4 120 80 140 80 {}
L 4 120 120 140 120 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
T {OUTP} -115 -127 0 0 0.15 0.15 {}
T {OUTN} -115 -87 0 0 0.15 0.15 {}
T {VCMO} -115 -47 0 0 0.15 0.15 {}
T {VBCM} -115 -7 0 0 0.15 0.15 {}
T {PH1} -115 33 0 0 0.15 0.15 {}
T {PH1B} -115 73 0 0 0.15 0.15 {}
T {PH2} -115 113 0 0 0.15 0.15 {}
T {VCMFB} 70 -127 0 0 0.15 0.15 {}
T {PH2B} 80 -7 0 0 0.15 0.15 {}
T {RST} 90 73 0 0 0.15 0.15 {}
T {RSTB} 80 113 0 0 0.15 0.15 {}
T {VDD} 5 -155 0 0 0.15 0.15 {}
T {VSS} 5 140 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 125 -175 0 0 0.2 0.2 {}
