v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=HOLDP}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=HOLDN}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=PBIAS}
C {opin.sym} -600 -300 0 0 {name=p6 lab=OUTP}
C {opin.sym} -600 -280 0 0 {name=p7 lab=OUTN}
T {CURRENT SOURCES} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.35u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {1.6 mA at tt, short for a small drain on the bus} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M2 l=0.35u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 -300 0 1 {name=l6 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 920 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {as M1} 960 -320 0 0 0.2 0.2 {}
T {FOLLOWERS} -600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=OUTP}
T {well at the source, wide for gm, VSG near 0.63 V at ss_cold} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=OUTN}
T {as M3} 960 -20 0 0 0.2 0.2 {}
T {BUS WIRE} -600 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {bus wire past fifteen comparators} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 330 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as C1} 960 280 0 0 0.2 0.2 {}
