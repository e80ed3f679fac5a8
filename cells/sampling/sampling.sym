v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=INP dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=INN dir=inout}
B 5 117.5 -182.5 122.5 -177.5 {name=SUMP dir=inout}
B 5 117.5 -162.5 122.5 -157.5 {name=SUMN dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=OUTP dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTN dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VCMI dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VCMO dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=PH1 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=PH1B dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=PH1E dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=PH1EB dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PH2 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=PH2B dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=FB1 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=FB23 dir=in}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 4 -120 -180 -100 -180 {}
L 4 -120 -160 -100 -160 {}
L 4 100 -180 120 -180 {}
L 4 100 -160 120 -160 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
T {INP} -95 -186 0 0 0.15 0.15 {}
T {INN} -95 -166 0 0 0.15 0.15 {}
T {VCMI} -95 -126 0 0 0.15 0.15 {}
T {VCMO} -95 -106 0 0 0.15 0.15 {}
T {PH1} -95 -66 0 0 0.15 0.15 {}
T {PH1B} -95 -46 0 0 0.15 0.15 {}
T {PH1E} -95 -6 0 0 0.15 0.15 {}
T {PH1EB} -95 14 0 0 0.15 0.15 {}
T {PH2} -95 54 0 0 0.15 0.15 {}
T {PH2B} -95 74 0 0 0.15 0.15 {}
T {FB1} -95 114 0 0 0.15 0.15 {}
T {FB23} -95 134 0 0 0.15 0.15 {}
T {SUMP} 95 -186 0 1 0.15 0.15 {}
T {SUMN} 95 -166 0 1 0.15 0.15 {}
T {OUTP} 95 -126 0 1 0.15 0.15 {}
T {OUTN} 95 -106 0 1 0.15 0.15 {}
T {VDD} 5 -196 0 0 0.15 0.15 {}
T {VSS} 5 182 0 0 0.15 0.15 {}
T {@symname} -30 120 0 0 0.2 0.2 {}
T {@name} 105 -220 0 0 0.2 0.2 {}
