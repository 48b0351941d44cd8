v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -60 -90 0 0 0.3 0.3 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in}
T {INP} -115 -46 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=INN dir=in}
T {INN} -115 -26 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=GATE dir=in}
T {GATE} -115 -6 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=GATED dir=in}
T {GATED} -115 14 0 0 0.2 0.2 {}
L 7 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=HOLDP dir=out}
T {HOLDP} 115 -46 0 1 0.2 0.2 {}
L 7 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=HOLDN dir=out}
T {HOLDN} 115 -26 0 1 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VSS dir=inout}
T {VSS} -115 34 0 0 0.2 0.2 {}
