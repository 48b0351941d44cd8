v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 310 80 310 {}
L 4 -80 -10 -80 310 {}
L 4 80 -10 80 310 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 7 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 7 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VRT dir=in}
L 7 -100 50 -80 50 {}
T {VRT} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VRB dir=in}
L 7 -100 70 -80 70 {}
T {VRB} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=PBIAS dir=in}
L 7 -100 90 -80 90 {}
T {PBIAS} -75 84 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=REF1 dir=out}
L 7 80 10 100 10 {}
T {REF1} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=REF2 dir=out}
L 7 80 30 100 30 {}
T {REF2} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=REF3 dir=out}
L 7 80 50 100 50 {}
T {REF3} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=REF4 dir=out}
L 7 80 70 100 70 {}
T {REF4} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=REF5 dir=out}
L 7 80 90 100 90 {}
T {REF5} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=REF6 dir=out}
L 7 80 110 100 110 {}
T {REF6} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=REF7 dir=out}
L 7 80 130 100 130 {}
T {REF7} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=REF8 dir=out}
L 7 80 150 100 150 {}
T {REF8} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=REF9 dir=out}
L 7 80 170 100 170 {}
T {REF9} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=REF10 dir=out}
L 7 80 190 100 190 {}
T {REF10} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=REF11 dir=out}
L 7 80 210 100 210 {}
T {REF11} 75 204 0 1 0.2 0.2 {}
B 5 97.5 227.5 102.5 232.5 {name=REF12 dir=out}
L 7 80 230 100 230 {}
T {REF12} 75 224 0 1 0.2 0.2 {}
B 5 97.5 247.5 102.5 252.5 {name=REF13 dir=out}
L 7 80 250 100 250 {}
T {REF13} 75 244 0 1 0.2 0.2 {}
B 5 97.5 267.5 102.5 272.5 {name=REF14 dir=out}
L 7 80 270 100 270 {}
T {REF14} 75 264 0 1 0.2 0.2 {}
B 5 97.5 287.5 102.5 292.5 {name=REF15 dir=out}
L 7 80 290 100 290 {}
T {REF15} 75 284 0 1 0.2 0.2 {}
T {@symname} -80 -30 0 0 0.2 0.2 {}
T {@name} -80 320 0 0 0.2 0.2 {}
