v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=GATE}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=GATED}
C {opin.sym} -400 -360 0 0 {name=p4 lab=HOLDP}
C {opin.sym} -400 -340 0 0 {name=p5 lab=HOLDN}
C {iopin.sym} -400 -320 0 0 {name=p6 lab=VSS}
T {SWITCHES} -40 -150 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSWP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=HOLDP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Ron modulation near -52 dBc at 240 MHz} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MSWN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=INN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=HOLDN}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {Ron modulation near -52 dBc at 240 MHz} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MDUMP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=HOLDP}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=GATED}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=HOLDP}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {half size, takes back the channel charge} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MDUMN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=HOLDN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=GATED}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=HOLDN}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {half size, takes back the channel charge} 1200 60 0 0 0.2 0.2 {}
T {HOLD CAPACITORS} -40 270 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CHOLDP
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l17 lab=HOLDP}
C {lab_pin.sym} 0 450 0 1 {name=l18 lab=VSS}
T {30 fF beside the follower overlap, so the bus settling after the instant moves the held value less} -60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 420 0 0 {name=CHOLDN
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l19 lab=HOLDN}
C {lab_pin.sym} 420 450 0 1 {name=l20 lab=VSS}
T {as CHOLDP} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 420 0 0 {name=CWHOLDP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 390 0 1 {name=l21 lab=HOLDP}
C {lab_pin.sym} 840 450 0 1 {name=l22 lab=VSS}
T {wire to the follower} 780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 420 0 0 {name=CWHOLDN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l23 lab=HOLDN}
C {lab_pin.sym} 1260 450 0 1 {name=l24 lab=VSS}
T {wire to the follower} 1200 480 0 0 0.2 0.2 {}
