v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 120 -90 120 90 {}
T {@symname} -60 95 0 0 0.3 0.3 {}
T {@name} -60 -120 0 0 0.3 0.3 {}
L 7 -140 -70 -120 -70 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VDDCLK dir=inout}
T {VDDCLK} -115 -76 0 0 0.2 0.2 {}
L 7 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=VDD dir=inout}
T {VDD} -115 -56 0 0 0.2 0.2 {}
L 7 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VSS dir=inout}
T {VSS} -115 -36 0 0 0.2 0.2 {}
L 7 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=CKP dir=in}
T {CKP} -115 -16 0 0 0.2 0.2 {}
L 7 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=CKN dir=in}
T {CKN} -115 4 0 0 0.2 0.2 {}
L 7 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=VGB dir=in}
T {VGB} -115 24 0 0 0.2 0.2 {}
L 7 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=NBIAS dir=in}
T {NBIAS} -115 44 0 0 0.2 0.2 {}
L 7 120 -70 140 -70 {}
B 5 137.5 -72.5 142.5 -67.5 {name=GATE dir=out}
T {GATE} 115 -76 0 1 0.2 0.2 {}
L 7 120 -50 140 -50 {}
B 5 137.5 -52.5 142.5 -47.5 {name=GATED dir=out}
T {GATED} 115 -56 0 1 0.2 0.2 {}
L 7 120 -30 140 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=STROBE dir=out}
T {STROBE} 115 -36 0 1 0.2 0.2 {}
L 7 120 -10 140 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=CLKOUT dir=out}
T {CLKOUT} 115 -16 0 1 0.2 0.2 {}
