v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -170 120 -170 {}
L 4 -120 170 120 170 {}
L 4 -120 -170 -120 170 {}
L 4 120 -170 120 170 {}
T {@symname} -60 175 0 0 0.3 0.3 {}
T {@name} -60 -200 0 0 0.3 0.3 {}
L 7 -140 -150 -120 -150 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=VDD dir=inout}
T {VDD} -115 -156 0 0 0.2 0.2 {}
L 7 -140 -130 -120 -130 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=VSS dir=inout}
T {VSS} -115 -136 0 0 0.2 0.2 {}
L 7 -140 -110 -120 -110 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=INP dir=in}
T {INP} -115 -116 0 0 0.2 0.2 {}
L 7 -140 -90 -120 -90 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=INN dir=in}
T {INN} -115 -96 0 0 0.2 0.2 {}
L 7 -140 -70 -120 -70 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=REFP dir=in}
T {REFP} -115 -76 0 0 0.2 0.2 {}
L 7 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=REFN dir=in}
T {REFN} -115 -56 0 0 0.2 0.2 {}
L 7 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=STROBE dir=in}
T {STROBE} -115 -36 0 0 0.2 0.2 {}
L 7 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=CALH dir=in}
T {CALH} -115 -16 0 0 0.2 0.2 {}
L 7 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=CALHB dir=in}
T {CALHB} -115 4 0 0 0.2 0.2 {}
L 7 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=TRIM0 dir=in}
T {TRIM0} -115 24 0 0 0.2 0.2 {}
L 7 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=TRIM1 dir=in}
T {TRIM1} -115 44 0 0 0.2 0.2 {}
L 7 -140 70 -120 70 {}
B 5 -142.5 67.5 -137.5 72.5 {name=TRIM2 dir=in}
T {TRIM2} -115 64 0 0 0.2 0.2 {}
L 7 -140 90 -120 90 {}
B 5 -142.5 87.5 -137.5 92.5 {name=TRIM3 dir=in}
T {TRIM3} -115 84 0 0 0.2 0.2 {}
L 7 -140 110 -120 110 {}
B 5 -142.5 107.5 -137.5 112.5 {name=TRIM4 dir=in}
T {TRIM4} -115 104 0 0 0.2 0.2 {}
L 7 -140 130 -120 130 {}
B 5 -142.5 127.5 -137.5 132.5 {name=TRIM5 dir=in}
T {TRIM5} -115 124 0 0 0.2 0.2 {}
L 7 -140 150 -120 150 {}
B 5 -142.5 147.5 -137.5 152.5 {name=NBIAS dir=in}
T {NBIAS} -115 144 0 0 0.2 0.2 {}
L 7 120 -10 140 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=OUT dir=out}
T {OUT} 115 -16 0 1 0.2 0.2 {}
L 7 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=OUTB dir=out}
T {OUTB} 115 4 0 1 0.2 0.2 {}
