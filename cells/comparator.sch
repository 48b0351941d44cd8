v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -580 0 0 {name=p5 lab=REFP}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=REFN}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=STROBE}
C {ipin.sym} -600 -490 0 0 {name=p8 lab=CALH}
C {ipin.sym} -600 -460 0 0 {name=p9 lab=CALHB}
C {ipin.sym} -600 -430 0 0 {name=p10 lab=TRIM0}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=TRIM1}
C {ipin.sym} -600 -370 0 0 {name=p12 lab=TRIM2}
C {ipin.sym} -600 -340 0 0 {name=p13 lab=TRIM3}
C {ipin.sym} -600 -310 0 0 {name=p14 lab=TRIM4}
C {ipin.sym} -600 -280 0 0 {name=p15 lab=TRIM5}
C {ipin.sym} -600 -250 0 0 {name=p16 lab=NBIAS}
C {opin.sym} -600 -220 0 0 {name=p17 lab=OUT}
C {opin.sym} -600 -190 0 0 {name=p18 lab=OUTB}
T {NBIAS is kept as a port but not used, because the trim follows a replica of the pairs.} -700 0 0 0 0.2 0.2 {}
T {ISOLATION AND SHORTING SWITCHES} 0 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MPASSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=p19 lab=INP}
C {lab_pin.sym} 20 -720 0 1 {name=p20 lab=GATEP}
C {lab_pin.sym} -20 -750 0 0 {name=p21 lab=CALHB}
C {lab_pin.sym} 20 -750 0 1 {name=p22 lab=VSS}
T {gate at VGB, on over the bus range} 90 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPASSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=p23 lab=INP}
C {lab_pin.sym} 20 -630 0 1 {name=p24 lab=GATEP}
C {lab_pin.sym} -20 -600 0 0 {name=p25 lab=CALH}
C {lab_pin.sym} 20 -600 0 1 {name=p26 lab=VDD}
T {as MPASSN1} 90 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MPASSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=p27 lab=INN}
C {lab_pin.sym} 20 -420 0 1 {name=p28 lab=GATEN}
C {lab_pin.sym} -20 -450 0 0 {name=p29 lab=CALHB}
C {lab_pin.sym} 20 -450 0 1 {name=p30 lab=VSS}
T {as MPASSN1} 90 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPASSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p31 lab=INN}
C {lab_pin.sym} 20 -330 0 1 {name=p32 lab=GATEN}
C {lab_pin.sym} -20 -300 0 0 {name=p33 lab=CALH}
C {lab_pin.sym} 20 -300 0 1 {name=p34 lab=VDD}
T {as MPASSN1} 90 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -750 0 0 {name=MSHORTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -780 0 1 {name=p35 lab=REFP}
C {lab_pin.sym} 620 -720 0 1 {name=p36 lab=GATEP}
C {lab_pin.sym} 580 -750 0 0 {name=p37 lab=CALH}
C {lab_pin.sym} 620 -750 0 1 {name=p38 lab=VSS}
T {as the pass gate, same kick path} 690 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MSHORTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=p39 lab=REFP}
C {lab_pin.sym} 620 -630 0 1 {name=p40 lab=GATEP}
C {lab_pin.sym} 580 -600 0 0 {name=p41 lab=CALHB}
C {lab_pin.sym} 620 -600 0 1 {name=p42 lab=VDD}
T {as MSHORTN1} 690 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=MSHORTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=p43 lab=REFN}
C {lab_pin.sym} 620 -420 0 1 {name=p44 lab=GATEN}
C {lab_pin.sym} 580 -450 0 0 {name=p45 lab=CALH}
C {lab_pin.sym} 620 -450 0 1 {name=p46 lab=VSS}
T {as MSHORTN1} 690 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MSHORTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=p47 lab=REFN}
C {lab_pin.sym} 620 -330 0 1 {name=p48 lab=GATEN}
C {lab_pin.sym} 580 -300 0 0 {name=p49 lab=CALHB}
C {lab_pin.sym} 620 -300 0 1 {name=p50 lab=VDD}
T {as MSHORTN1} 690 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -750 0 0 {name=CGATEP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -780 0 1 {name=p51 lab=GATEP}
C {lab_pin.sym} 1200 -720 0 1 {name=p52 lab=VSS}
T {wire from the bus} 1240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -600 0 0 {name=CGATEN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 1 {name=p53 lab=GATEN}
C {lab_pin.sym} 1200 -570 0 1 {name=p54 lab=VSS}
T {as CGATEP} 1240 -610 0 0 0.2 0.2 {}
T {INPUT PAIRS} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINPUTA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p55 lab=FIRSTP}
C {lab_pin.sym} 20 30 0 1 {name=p56 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=p57 lab=GATEP}
C {lab_pin.sym} 20 0 0 1 {name=p58 lab=VSS}
T {1 um long, on at a 0.25 V gate} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MREFA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p59 lab=FIRSTN}
C {lab_pin.sym} 620 30 0 1 {name=p60 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=p61 lab=REFP}
C {lab_pin.sym} 620 0 0 1 {name=p62 lab=VSS}
T {as MINPUTA} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MREFB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p63 lab=FIRSTP}
C {lab_pin.sym} 20 180 0 1 {name=p64 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=p65 lab=REFN}
C {lab_pin.sym} 20 150 0 1 {name=p66 lab=VSS}
T {as MINPUTA} 90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MINPUTB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=p67 lab=FIRSTN}
C {lab_pin.sym} 620 180 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=p69 lab=GATEN}
C {lab_pin.sym} 620 150 0 1 {name=p70 lab=VSS}
T {as MINPUTA} 690 110 0 0 0.2 0.2 {}
T {The pairs have no clocked tail, so their sources stay still and do not kick the gates through the isolation switches.} 0 230 0 0 0.2 0.2 {}
T {LATCH AND RESET} 1800 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -750 0 0 {name=MLATCHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -720 0 1 {name=p71 lab=LATCHP}
C {lab_pin.sym} 1820 -780 0 1 {name=p72 lab=VDD}
C {lab_pin.sym} 1780 -750 0 0 {name=p73 lab=LATCHN}
C {lab_pin.sym} 1820 -750 0 1 {name=p74 lab=VDD}
T {short for speed} 1890 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -750 0 0 {name=MLATCHP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -720 0 1 {name=p75 lab=LATCHN}
C {lab_pin.sym} 2420 -780 0 1 {name=p76 lab=VDD}
C {lab_pin.sym} 2380 -750 0 0 {name=p77 lab=LATCHP}
C {lab_pin.sym} 2420 -750 0 1 {name=p78 lab=VDD}
T {as MLATCHP1} 2490 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MLATCHN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=p79 lab=LATCHP}
C {lab_pin.sym} 1820 -570 0 1 {name=p80 lab=FIRSTP}
C {lab_pin.sym} 1780 -600 0 0 {name=p81 lab=LATCHN}
C {lab_pin.sym} 1820 -600 0 1 {name=p82 lab=VSS}
T {short for speed} 1890 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MLATCHN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=p83 lab=LATCHN}
C {lab_pin.sym} 2420 -570 0 1 {name=p84 lab=FIRSTN}
C {lab_pin.sym} 2380 -600 0 0 {name=p85 lab=LATCHP}
C {lab_pin.sym} 2420 -600 0 1 {name=p86 lab=VSS}
T {as MLATCHN1} 2490 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -450 0 0 {name=MRESET1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -420 0 1 {name=p87 lab=LATCHP}
C {lab_pin.sym} 1820 -480 0 1 {name=p88 lab=VDD}
C {lab_pin.sym} 1780 -450 0 0 {name=p89 lab=STROBE}
C {lab_pin.sym} 1820 -450 0 1 {name=p90 lab=VDD}
T {back to VDD within the reset at ss_cold, wider than the first stage for a faster decision there} 1890 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -450 0 0 {name=MRESET2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -420 0 1 {name=p91 lab=LATCHN}
C {lab_pin.sym} 2420 -480 0 1 {name=p92 lab=VDD}
C {lab_pin.sym} 2380 -450 0 0 {name=p93 lab=STROBE}
C {lab_pin.sym} 2420 -450 0 1 {name=p94 lab=VDD}
T {as MRESET1} 2490 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MRESET3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=p95 lab=FIRSTP}
C {lab_pin.sym} 1820 -330 0 1 {name=p96 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=p97 lab=STROBE}
C {lab_pin.sym} 1820 -300 0 1 {name=p98 lab=VDD}
T {resets against the pairs, which stay on, a wider device slows the decision} 1890 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MRESET4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=p99 lab=FIRSTN}
C {lab_pin.sym} 2420 -330 0 1 {name=p100 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=p101 lab=STROBE}
C {lab_pin.sym} 2420 -300 0 1 {name=p102 lab=VDD}
T {as MRESET3} 2490 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -750 0 0 {name=CFIRSTP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 -780 0 1 {name=p103 lab=FIRSTP}
C {lab_pin.sym} 3000 -720 0 1 {name=p104 lab=VSS}
T {local wire} 3040 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -600 0 0 {name=CFIRSTN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 -630 0 1 {name=p105 lab=FIRSTN}
C {lab_pin.sym} 3000 -570 0 1 {name=p106 lab=VSS}
T {local wire} 3040 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -450 0 0 {name=CLATCHP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 -480 0 1 {name=p107 lab=LATCHP}
C {lab_pin.sym} 3000 -420 0 1 {name=p108 lab=VSS}
T {local wire} 3040 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=CLATCHN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 1 {name=p109 lab=LATCHN}
C {lab_pin.sym} 3000 -270 0 1 {name=p110 lab=VSS}
T {local wire} 3040 -310 0 0 0.2 0.2 {}
T {BUFFERS} 3600 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -750 0 0 {name=MBUFFERP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -720 0 1 {name=p111 lab=DRIVEP}
C {lab_pin.sym} 3620 -780 0 1 {name=p112 lab=VDD}
C {lab_pin.sym} 3580 -750 0 0 {name=p113 lab=LATCHP}
C {lab_pin.sym} 3620 -750 0 1 {name=p114 lab=VDD}
T {1 um, the same load in every state, fast enough for 800 ps at ss_cold} 3690 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -600 0 0 {name=MBUFFERN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=p115 lab=DRIVEP}
C {lab_pin.sym} 3620 -570 0 1 {name=p116 lab=VSS}
C {lab_pin.sym} 3580 -600 0 0 {name=p117 lab=LATCHP}
C {lab_pin.sym} 3620 -600 0 1 {name=p118 lab=VSS}
T {as MBUFFERP1} 3690 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -750 0 0 {name=MBUFFERP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -720 0 1 {name=p119 lab=SETB}
C {lab_pin.sym} 4220 -780 0 1 {name=p120 lab=VDD}
C {lab_pin.sym} 4180 -750 0 0 {name=p121 lab=DRIVEP}
C {lab_pin.sym} 4220 -750 0 1 {name=p122 lab=VDD}
T {drives one NAND within the decision time} 4290 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -600 0 0 {name=MBUFFERN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=p123 lab=SETB}
C {lab_pin.sym} 4220 -570 0 1 {name=p124 lab=VSS}
C {lab_pin.sym} 4180 -600 0 0 {name=p125 lab=DRIVEP}
C {lab_pin.sym} 4220 -600 0 1 {name=p126 lab=VSS}
T {as MBUFFERP2} 4290 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -450 0 0 {name=MBUFFERP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -420 0 1 {name=p127 lab=DRIVEN}
C {lab_pin.sym} 3620 -480 0 1 {name=p128 lab=VDD}
C {lab_pin.sym} 3580 -450 0 0 {name=p129 lab=LATCHN}
C {lab_pin.sym} 3620 -450 0 1 {name=p130 lab=VDD}
T {as MBUFFERP1} 3690 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MBUFFERN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=p131 lab=DRIVEN}
C {lab_pin.sym} 3620 -270 0 1 {name=p132 lab=VSS}
C {lab_pin.sym} 3580 -300 0 0 {name=p133 lab=LATCHN}
C {lab_pin.sym} 3620 -300 0 1 {name=p134 lab=VSS}
T {as MBUFFERP1} 3690 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -450 0 0 {name=MBUFFERP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -420 0 1 {name=p135 lab=RESETB}
C {lab_pin.sym} 4220 -480 0 1 {name=p136 lab=VDD}
C {lab_pin.sym} 4180 -450 0 0 {name=p137 lab=DRIVEN}
C {lab_pin.sym} 4220 -450 0 1 {name=p138 lab=VDD}
T {as MBUFFERP2} 4290 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -300 0 0 {name=MBUFFERN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -330 0 1 {name=p139 lab=RESETB}
C {lab_pin.sym} 4220 -270 0 1 {name=p140 lab=VSS}
C {lab_pin.sym} 4180 -300 0 0 {name=p141 lab=DRIVEN}
C {lab_pin.sym} 4220 -300 0 1 {name=p142 lab=VSS}
T {as MBUFFERP2} 4290 -340 0 0 0.2 0.2 {}
T {The latch drives the NAND gates through buffers, so the state of the SR latch does not load it unevenly.} 3600 -200 0 0 0.2 0.2 {}
T {SR LATCH} 4800 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -750 0 0 {name=MNANDP1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -720 0 1 {name=p143 lab=OUT}
C {lab_pin.sym} 4820 -780 0 1 {name=p144 lab=VDD}
C {lab_pin.sym} 4780 -750 0 0 {name=p145 lab=SETB}
C {lab_pin.sym} 4820 -750 0 1 {name=p146 lab=VDD}
T {drives a logic input} 4890 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MNANDP2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -570 0 1 {name=p147 lab=OUT}
C {lab_pin.sym} 4820 -630 0 1 {name=p148 lab=VDD}
C {lab_pin.sym} 4780 -600 0 0 {name=p149 lab=OUTB}
C {lab_pin.sym} 4820 -600 0 1 {name=p150 lab=VDD}
T {as MNANDP1} 4890 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -450 0 0 {name=MNANDN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -480 0 1 {name=p151 lab=OUT}
C {lab_pin.sym} 4820 -420 0 1 {name=p152 lab=STACKP}
C {lab_pin.sym} 4780 -450 0 0 {name=p153 lab=SETB}
C {lab_pin.sym} 4820 -450 0 1 {name=p154 lab=VSS}
T {two in series} 4890 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -300 0 0 {name=MNANDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -330 0 1 {name=p155 lab=STACKP}
C {lab_pin.sym} 4820 -270 0 1 {name=p156 lab=VSS}
C {lab_pin.sym} 4780 -300 0 0 {name=p157 lab=OUTB}
C {lab_pin.sym} 4820 -300 0 1 {name=p158 lab=VSS}
T {as MNANDN1} 4890 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -750 0 0 {name=MNANDP3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -720 0 1 {name=p159 lab=OUTB}
C {lab_pin.sym} 5420 -780 0 1 {name=p160 lab=VDD}
C {lab_pin.sym} 5380 -750 0 0 {name=p161 lab=RESETB}
C {lab_pin.sym} 5420 -750 0 1 {name=p162 lab=VDD}
T {as MNANDP1} 5490 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -600 0 0 {name=MNANDP4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -570 0 1 {name=p163 lab=OUTB}
C {lab_pin.sym} 5420 -630 0 1 {name=p164 lab=VDD}
C {lab_pin.sym} 5380 -600 0 0 {name=p165 lab=OUT}
C {lab_pin.sym} 5420 -600 0 1 {name=p166 lab=VDD}
T {as MNANDP1} 5490 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -450 0 0 {name=MNANDN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -480 0 1 {name=p167 lab=OUTB}
C {lab_pin.sym} 5420 -420 0 1 {name=p168 lab=STACKN}
C {lab_pin.sym} 5380 -450 0 0 {name=p169 lab=RESETB}
C {lab_pin.sym} 5420 -450 0 1 {name=p170 lab=VSS}
T {as MNANDN1} 5490 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -300 0 0 {name=MNANDN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -330 0 1 {name=p171 lab=STACKN}
C {lab_pin.sym} 5420 -270 0 1 {name=p172 lab=VSS}
C {lab_pin.sym} 5380 -300 0 0 {name=p173 lab=OUT}
C {lab_pin.sym} 5420 -300 0 1 {name=p174 lab=VSS}
T {as MNANDN1} 5490 -340 0 0 0.2 0.2 {}
T {TRIM BIAS} 0 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MREPLICAA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p175 lab=SCALE}
C {lab_pin.sym} 20 630 0 1 {name=p176 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=p177 lab=REFP}
C {lab_pin.sym} 20 600 0 1 {name=p178 lab=VSS}
T {pair A at a quarter of its current} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MREPLICAB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p179 lab=SCALE}
C {lab_pin.sym} 620 630 0 1 {name=p180 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=p181 lab=REFN}
C {lab_pin.sym} 620 600 0 1 {name=p182 lab=VSS}
T {pair B at a quarter of its current} 690 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MSCALEP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=p183 lab=SCALE}
C {lab_pin.sym} 1220 570 0 1 {name=p184 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=p185 lab=SCALE}
C {lab_pin.sym} 1220 600 0 1 {name=p186 lab=VDD}
T {4 to 1 with MSCALEP2} 1290 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MSCALEP2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=p187 lab=TRIMBIAS}
C {lab_pin.sym} 1820 570 0 1 {name=p188 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=p189 lab=SCALE}
C {lab_pin.sym} 1820 600 0 1 {name=p190 lab=VDD}
T {as MSCALEP1} 1890 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MTRIMBIAS l=1u w=0.3u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=p191 lab=TRIMBIAS}
C {lab_pin.sym} 2420 630 0 1 {name=p192 lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=p193 lab=TRIMBIAS}
C {lab_pin.sym} 2420 600 0 1 {name=p194 lab=VSS}
T {36 units, so a unit is 1/144 of the replica current} 2490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MCASCODEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=p195 lab=FIRSTP}
C {lab_pin.sym} 3020 630 0 1 {name=p196 lab=SUMP}
C {lab_pin.sym} 2980 600 0 0 {name=p197 lab=VDD}
C {lab_pin.sym} 3020 600 0 1 {name=p198 lab=VSS}
T {shields the sources from FIRSTP} 3090 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MCASCODEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=p199 lab=FIRSTN}
C {lab_pin.sym} 3620 630 0 1 {name=p200 lab=SUMN}
C {lab_pin.sym} 3580 600 0 0 {name=p201 lab=VDD}
C {lab_pin.sym} 3620 600 0 1 {name=p202 lab=VSS}
T {as MCASCODEP} 3690 560 0 0 0.2 0.2 {}
T {The unit current follows a replica of the pairs, so the step in mV holds over corners.} 0 700 0 0 0.2 0.2 {}
T {TRIM} 0 850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MINVERTP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=p203 lab=TRIMB0}
C {lab_pin.sym} 20 970 0 1 {name=p204 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=p205 lab=TRIM0}
C {lab_pin.sym} 20 1000 0 1 {name=p206 lab=VDD}
T {logic inverter} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MINVERTN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=p207 lab=TRIMB0}
C {lab_pin.sym} 520 1030 0 1 {name=p208 lab=VSS}
C {lab_pin.sym} 480 1000 0 0 {name=p209 lab=TRIM0}
C {lab_pin.sym} 520 1000 0 1 {name=p210 lab=VSS}
T {logic inverter} 590 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MSOURCEP0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=p211 lab=SUMP}
C {lab_pin.sym} 20 1180 0 1 {name=p212 lab=TAILP0}
C {lab_pin.sym} -20 1150 0 0 {name=p213 lab=TRIMBIAS}
C {lab_pin.sym} 20 1150 0 1 {name=p214 lab=VSS}
T {1 unit, gate held at TRIMBIAS} 90 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1150 0 0 {name=MSOURCEN0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1120 0 1 {name=p215 lab=SUMN}
C {lab_pin.sym} 520 1180 0 1 {name=p216 lab=TAILN0}
C {lab_pin.sym} 480 1150 0 0 {name=p217 lab=TRIMBIAS}
C {lab_pin.sym} 520 1150 0 1 {name=p218 lab=VSS}
T {as MSOURCEP0} 590 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MSWITCHP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p219 lab=TAILP0}
C {lab_pin.sym} 20 1330 0 1 {name=p220 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=p221 lab=TRIMB0}
C {lab_pin.sym} 20 1300 0 1 {name=p222 lab=VSS}
T {scaled with the bit, a few mV across it} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=MSWITCHN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=p223 lab=TAILN0}
C {lab_pin.sym} 520 1330 0 1 {name=p224 lab=VSS}
C {lab_pin.sym} 480 1300 0 0 {name=p225 lab=TRIM0}
C {lab_pin.sym} 520 1300 0 1 {name=p226 lab=VSS}
T {as MSWITCHP0} 590 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MINVERTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=p227 lab=TRIMB1}
C {lab_pin.sym} 1020 970 0 1 {name=p228 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=p229 lab=TRIM1}
C {lab_pin.sym} 1020 1000 0 1 {name=p230 lab=VDD}
T {} 1090 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MINVERTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=p231 lab=TRIMB1}
C {lab_pin.sym} 1520 1030 0 1 {name=p232 lab=VSS}
C {lab_pin.sym} 1480 1000 0 0 {name=p233 lab=TRIM1}
C {lab_pin.sym} 1520 1000 0 1 {name=p234 lab=VSS}
T {} 1590 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=MSOURCEP1 l=1u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=p235 lab=SUMP}
C {lab_pin.sym} 1020 1180 0 1 {name=p236 lab=TAILP1}
C {lab_pin.sym} 980 1150 0 0 {name=p237 lab=TRIMBIAS}
C {lab_pin.sym} 1020 1150 0 1 {name=p238 lab=VSS}
T {2 units} 1090 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1150 0 0 {name=MSOURCEN1 l=1u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1120 0 1 {name=p239 lab=SUMN}
C {lab_pin.sym} 1520 1180 0 1 {name=p240 lab=TAILN1}
C {lab_pin.sym} 1480 1150 0 0 {name=p241 lab=TRIMBIAS}
C {lab_pin.sym} 1520 1150 0 1 {name=p242 lab=VSS}
T {2 units} 1590 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=MSWITCHP1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=p243 lab=TAILP1}
C {lab_pin.sym} 1020 1330 0 1 {name=p244 lab=VSS}
C {lab_pin.sym} 980 1300 0 0 {name=p245 lab=TRIMB1}
C {lab_pin.sym} 1020 1300 0 1 {name=p246 lab=VSS}
T {} 1090 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MSWITCHN1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=p247 lab=TAILN1}
C {lab_pin.sym} 1520 1330 0 1 {name=p248 lab=VSS}
C {lab_pin.sym} 1480 1300 0 0 {name=p249 lab=TRIM1}
C {lab_pin.sym} 1520 1300 0 1 {name=p250 lab=VSS}
T {} 1590 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MINVERTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=p251 lab=TRIMB2}
C {lab_pin.sym} 2020 970 0 1 {name=p252 lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=p253 lab=TRIM2}
C {lab_pin.sym} 2020 1000 0 1 {name=p254 lab=VDD}
T {} 2090 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MINVERTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=p255 lab=TRIMB2}
C {lab_pin.sym} 2520 1030 0 1 {name=p256 lab=VSS}
C {lab_pin.sym} 2480 1000 0 0 {name=p257 lab=TRIM2}
C {lab_pin.sym} 2520 1000 0 1 {name=p258 lab=VSS}
T {} 2590 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1150 0 0 {name=MSOURCEP2 l=1u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1120 0 1 {name=p259 lab=SUMP}
C {lab_pin.sym} 2020 1180 0 1 {name=p260 lab=TAILP2}
C {lab_pin.sym} 1980 1150 0 0 {name=p261 lab=TRIMBIAS}
C {lab_pin.sym} 2020 1150 0 1 {name=p262 lab=VSS}
T {4 units} 2090 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1150 0 0 {name=MSOURCEN2 l=1u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1120 0 1 {name=p263 lab=SUMN}
C {lab_pin.sym} 2520 1180 0 1 {name=p264 lab=TAILN2}
C {lab_pin.sym} 2480 1150 0 0 {name=p265 lab=TRIMBIAS}
C {lab_pin.sym} 2520 1150 0 1 {name=p266 lab=VSS}
T {4 units} 2590 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MSWITCHP2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=p267 lab=TAILP2}
C {lab_pin.sym} 2020 1330 0 1 {name=p268 lab=VSS}
C {lab_pin.sym} 1980 1300 0 0 {name=p269 lab=TRIMB2}
C {lab_pin.sym} 2020 1300 0 1 {name=p270 lab=VSS}
T {} 2090 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1300 0 0 {name=MSWITCHN2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 1 {name=p271 lab=TAILN2}
C {lab_pin.sym} 2520 1330 0 1 {name=p272 lab=VSS}
C {lab_pin.sym} 2480 1300 0 0 {name=p273 lab=TRIM2}
C {lab_pin.sym} 2520 1300 0 1 {name=p274 lab=VSS}
T {} 2590 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MINVERTP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1030 0 1 {name=p275 lab=TRIMB3}
C {lab_pin.sym} 3020 970 0 1 {name=p276 lab=VDD}
C {lab_pin.sym} 2980 1000 0 0 {name=p277 lab=TRIM3}
C {lab_pin.sym} 3020 1000 0 1 {name=p278 lab=VDD}
T {} 3090 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1000 0 0 {name=MINVERTN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 970 0 1 {name=p279 lab=TRIMB3}
C {lab_pin.sym} 3520 1030 0 1 {name=p280 lab=VSS}
C {lab_pin.sym} 3480 1000 0 0 {name=p281 lab=TRIM3}
C {lab_pin.sym} 3520 1000 0 1 {name=p282 lab=VSS}
T {} 3590 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1150 0 0 {name=MSOURCEP3 l=1u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1120 0 1 {name=p283 lab=SUMP}
C {lab_pin.sym} 3020 1180 0 1 {name=p284 lab=TAILP3}
C {lab_pin.sym} 2980 1150 0 0 {name=p285 lab=TRIMBIAS}
C {lab_pin.sym} 3020 1150 0 1 {name=p286 lab=VSS}
T {8 units} 3090 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1150 0 0 {name=MSOURCEN3 l=1u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1120 0 1 {name=p287 lab=SUMN}
C {lab_pin.sym} 3520 1180 0 1 {name=p288 lab=TAILN3}
C {lab_pin.sym} 3480 1150 0 0 {name=p289 lab=TRIMBIAS}
C {lab_pin.sym} 3520 1150 0 1 {name=p290 lab=VSS}
T {8 units} 3590 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=MSWITCHP3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=p291 lab=TAILP3}
C {lab_pin.sym} 3020 1330 0 1 {name=p292 lab=VSS}
C {lab_pin.sym} 2980 1300 0 0 {name=p293 lab=TRIMB3}
C {lab_pin.sym} 3020 1300 0 1 {name=p294 lab=VSS}
T {} 3090 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1300 0 0 {name=MSWITCHN3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1270 0 1 {name=p295 lab=TAILN3}
C {lab_pin.sym} 3520 1330 0 1 {name=p296 lab=VSS}
C {lab_pin.sym} 3480 1300 0 0 {name=p297 lab=TRIM3}
C {lab_pin.sym} 3520 1300 0 1 {name=p298 lab=VSS}
T {} 3590 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1000 0 0 {name=MINVERTP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1030 0 1 {name=p299 lab=TRIMB4}
C {lab_pin.sym} 4020 970 0 1 {name=p300 lab=VDD}
C {lab_pin.sym} 3980 1000 0 0 {name=p301 lab=TRIM4}
C {lab_pin.sym} 4020 1000 0 1 {name=p302 lab=VDD}
T {} 4090 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1000 0 0 {name=MINVERTN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 970 0 1 {name=p303 lab=TRIMB4}
C {lab_pin.sym} 4520 1030 0 1 {name=p304 lab=VSS}
C {lab_pin.sym} 4480 1000 0 0 {name=p305 lab=TRIM4}
C {lab_pin.sym} 4520 1000 0 1 {name=p306 lab=VSS}
T {} 4590 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1150 0 0 {name=MSOURCEP4 l=1u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1120 0 1 {name=p307 lab=SUMP}
C {lab_pin.sym} 4020 1180 0 1 {name=p308 lab=TAILP4}
C {lab_pin.sym} 3980 1150 0 0 {name=p309 lab=TRIMBIAS}
C {lab_pin.sym} 4020 1150 0 1 {name=p310 lab=VSS}
T {16 units} 4090 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1150 0 0 {name=MSOURCEN4 l=1u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1120 0 1 {name=p311 lab=SUMN}
C {lab_pin.sym} 4520 1180 0 1 {name=p312 lab=TAILN4}
C {lab_pin.sym} 4480 1150 0 0 {name=p313 lab=TRIMBIAS}
C {lab_pin.sym} 4520 1150 0 1 {name=p314 lab=VSS}
T {16 units} 4590 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1300 0 0 {name=MSWITCHP4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1270 0 1 {name=p315 lab=TAILP4}
C {lab_pin.sym} 4020 1330 0 1 {name=p316 lab=VSS}
C {lab_pin.sym} 3980 1300 0 0 {name=p317 lab=TRIMB4}
C {lab_pin.sym} 4020 1300 0 1 {name=p318 lab=VSS}
T {} 4090 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1300 0 0 {name=MSWITCHN4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1270 0 1 {name=p319 lab=TAILN4}
C {lab_pin.sym} 4520 1330 0 1 {name=p320 lab=VSS}
C {lab_pin.sym} 4480 1300 0 0 {name=p321 lab=TRIM4}
C {lab_pin.sym} 4520 1300 0 1 {name=p322 lab=VSS}
T {} 4590 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 1000 0 0 {name=MINVERTP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1030 0 1 {name=p323 lab=TRIMB5}
C {lab_pin.sym} 5020 970 0 1 {name=p324 lab=VDD}
C {lab_pin.sym} 4980 1000 0 0 {name=p325 lab=TRIM5}
C {lab_pin.sym} 5020 1000 0 1 {name=p326 lab=VDD}
T {} 5090 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1000 0 0 {name=MINVERTN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 970 0 1 {name=p327 lab=TRIMB5}
C {lab_pin.sym} 5520 1030 0 1 {name=p328 lab=VSS}
C {lab_pin.sym} 5480 1000 0 0 {name=p329 lab=TRIM5}
C {lab_pin.sym} 5520 1000 0 1 {name=p330 lab=VSS}
T {} 5590 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1150 0 0 {name=MSOURCEP5 l=1u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1120 0 1 {name=p331 lab=SUMP}
C {lab_pin.sym} 5020 1180 0 1 {name=p332 lab=TAILP5}
C {lab_pin.sym} 4980 1150 0 0 {name=p333 lab=TRIMBIAS}
C {lab_pin.sym} 5020 1150 0 1 {name=p334 lab=VSS}
T {32 units} 5090 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1150 0 0 {name=MSOURCEN5 l=1u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 1120 0 1 {name=p335 lab=SUMN}
C {lab_pin.sym} 5520 1180 0 1 {name=p336 lab=TAILN5}
C {lab_pin.sym} 5480 1150 0 0 {name=p337 lab=TRIMBIAS}
C {lab_pin.sym} 5520 1150 0 1 {name=p338 lab=VSS}
T {32 units} 5590 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1300 0 0 {name=MSWITCHP5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1270 0 1 {name=p339 lab=TAILP5}
C {lab_pin.sym} 5020 1330 0 1 {name=p340 lab=VSS}
C {lab_pin.sym} 4980 1300 0 0 {name=p341 lab=TRIMB5}
C {lab_pin.sym} 5020 1300 0 1 {name=p342 lab=VSS}
T {} 5090 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1300 0 0 {name=MSWITCHN5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 1270 0 1 {name=p343 lab=TAILN5}
C {lab_pin.sym} 5520 1330 0 1 {name=p344 lab=VSS}
C {lab_pin.sym} 5480 1300 0 0 {name=p345 lab=TRIM5}
C {lab_pin.sym} 5520 1300 0 1 {name=p346 lab=VSS}
T {} 5590 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1150 0 0 {name=CTRIMBIAS model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1120 0 1 {name=p347 lab=TRIMBIAS}
C {lab_pin.sym} 3000 1180 0 1 {name=p348 lab=VSS}
T {150 fF holds TRIMBIAS while the source switches move} 3060 1130 0 0 0.2 0.2 {}
T {Each bit switches the sources of two equal units whose gates stay at TRIMBIAS, so a code change moves no gate charge and both sides keep the same capacitance. A bit at 1 enables the FIRSTN side, which raises the threshold.} 0 1550 0 0 0.2 0.2 {}
