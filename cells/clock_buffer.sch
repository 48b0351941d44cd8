v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -540 0 0 {name=p0 lab=VDDCLK}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=CKP}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=CKN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=VGB}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=VRB}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=NBIAS}
C {opin.sym} -400 -380 0 0 {name=p8 lab=GATE}
C {opin.sym} -400 -360 0 0 {name=p9 lab=GATED}
C {opin.sym} -400 -340 0 0 {name=p10 lab=STROBE}
C {opin.sym} -400 -320 0 0 {name=p11 lab=CLKOUT}
T {INPUT COUPLING} -40 -150 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINP
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=CKP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=INGP}
T {1.9 pF, 15 times the pair gate} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CINN
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=CKN}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=INGN}
T {1.9 pF, 15 times the pair gate} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RINP
w=1u
l=1.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=VCMIN}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=INGP}
T {500 ohm, so a rail step reaches the pair gates within 7 ns} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RINN
w=1u
l=1.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=VCMIN}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=INGN}
T {500 ohm, so a rail step reaches the pair gates within 7 ns} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RCMD
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 lab=VDDCLK}
C {lab_pin.sym} 1680 30 0 1 {name=l10 lab=VCMIN}
T {1.5 k, the input bias hangs from the rail so the pair keeps its shape in a rail step} 1620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MCMR l=0.13u w=21u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l11 lab=VCMIN}
C {lab_pin.sym} 2080 0 0 0 {name=l12 lab=CMK}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=CMS}
C {lab_pin.sym} 2120 0 0 1 {name=l14 lab=VSS}
T {pair density at the crossing, so the drop tracks the pair's VGS} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RCMS
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 390 0 1 {name=l15 lab=CMS}
C {lab_pin.sym} 0 450 0 1 {name=l16 lab=VSS}
T {matches RCMD, so the drop is CMK less one VGS} -60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 420 0 0 {name=RCMTRK
w=0.5u
l=30u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 390 0 1 {name=l17 lab=VDDCLK}
C {lab_pin.sym} 420 450 0 1 {name=l18 lab=CMS}
T {17 k, the input bias rises slightly faster than the rail to cover the body effect of the pair} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 420 0 0 {name=RCMKT
w=0.5u
l=38u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 390 0 1 {name=l19 lab=VGB}
C {lab_pin.sym} 840 450 0 1 {name=l20 lab=CMK}
T {divider for 1.04 V from VGB} 780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 420 0 0 {name=RCMKB
w=0.5u
l=85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 390 0 1 {name=l21 lab=CMK}
C {lab_pin.sym} 1260 450 0 1 {name=l22 lab=VSS}
T {divider for 1.04 V from VGB} 1200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=CCMK
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 390 0 1 {name=l23 lab=CMK}
C {lab_pin.sym} 1680 450 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 420 0 0 {name=CCM
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l25 lab=VCMIN}
C {lab_pin.sym} 2100 450 0 1 {name=l26 lab=VDDCLK}
T {bypass to the rail so a step reaches the pair at once} 2040 480 0 0 0.2 0.2 {}
T {CML STAGE} -40 690 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MPAIRP l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l27 lab=CMLN}
C {lab_pin.sym} -20 840 0 0 {name=l28 lab=INGP}
C {lab_pin.sym} 20 870 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 20 840 0 1 {name=l30 lab=VSS}
T {0.1 V saturation at 1 mA} -60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=MPAIRN l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l31 lab=CMLP}
C {lab_pin.sym} 400 840 0 0 {name=l32 lab=INGN}
C {lab_pin.sym} 440 870 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 440 840 0 1 {name=l34 lab=VSS}
T {0.1 V saturation at 1 mA} 360 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=MTAIL l=0.5u w=20u ng=2 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 820 840 0 0 {name=l36 lab=VTAIL}
C {lab_pin.sym} 860 870 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 860 840 0 1 {name=l38 lab=VSS}
T {0.1 V saturation at 2 mA, long so a rail step moves its current little} 780 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 840 0 0 {name=RLOADP
w=2u
l=3.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 810 0 1 {name=l39 lab=VDDCLK}
C {lab_pin.sym} 1260 870 0 1 {name=l40 lab=CMLP}
T {437 ohm, 50 ps with the gate load} 1200 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 840 0 0 {name=RLOADN
w=2u
l=3.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 810 0 1 {name=l41 lab=VDDCLK}
C {lab_pin.sym} 1680 870 0 1 {name=l42 lab=CMLN}
T {437 ohm, 50 ps with the gate load} 1620 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 840 0 0 {name=CWCMLP model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2100 810 0 1 {name=l43 lab=CMLP}
C {lab_pin.sym} 2100 870 0 1 {name=l44 lab=VSS}
T {coupling cap bottom plate and wire} 2040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1260 0 0 {name=CWCMLN model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 0 1230 0 1 {name=l45 lab=CMLN}
C {lab_pin.sym} 0 1290 0 1 {name=l46 lab=VSS}
T {coupling cap bottom plate and wire} -60 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1260 0 0 {name=CGATE
model=cap_cmim
w=31.5u
l=31.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l47 lab=GATE}
C {lab_pin.sym} 420 1290 0 1 {name=l48 lab=CMLP}
T {1.5 pF, 20 times the gate node} 360 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1260 0 0 {name=CGATED
model=cap_cmim
w=31.5u
l=31.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 1230 0 1 {name=l49 lab=GATED}
C {lab_pin.sym} 840 1290 0 1 {name=l50 lab=CMLN}
T {same as GATE for equal settling} 780 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1260 0 0 {name=RBIASG
w=0.5u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 1230 0 1 {name=l51 lab=VMID}
C {lab_pin.sym} 1260 1290 0 1 {name=l52 lab=GATE}
T {4 k, 6 ns with the coupling cap} 1200 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1260 0 0 {name=RBIASD
w=0.5u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 1230 0 1 {name=l53 lab=VMID}
C {lab_pin.sym} 1680 1290 0 1 {name=l54 lab=GATED}
T {4 k, 6 ns with the coupling cap} 1620 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1260 0 0 {name=CWGATE model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l55 lab=GATE}
C {lab_pin.sym} 2100 1290 0 1 {name=l56 lab=VSS}
T {wire to the switches} 2040 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=CWGATED model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1650 0 1 {name=l57 lab=GATED}
C {lab_pin.sym} 0 1710 0 1 {name=l58 lab=VSS}
T {wire to the dummies} -60 1740 0 0 0.2 0.2 {}
T {REFERENCE} -40 1950 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RREF
w=0.5u
l=96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2070 0 1 {name=l59 lab=VGB}
C {lab_pin.sym} 0 2130 0 1 {name=l60 lab=REFD}
T {20 uA from VGB} -60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2100 0 0 {name=MREF l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 1 {name=l61 lab=REFD}
C {lab_pin.sym} 400 2100 0 0 {name=l62 lab=REFD}
C {lab_pin.sym} 440 2130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 440 2100 0 1 {name=l64 lab=VSS}
T {four units, long for a small output conductance} 360 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2100 0 0 {name=CREF
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 2070 0 1 {name=l65 lab=REFD}
C {lab_pin.sym} 840 2130 0 1 {name=l66 lab=VSS}
T {SWING SERVO} -40 2370 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=MSWREF l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l67 lab=REFLVL}
C {lab_pin.sym} -20 2520 0 0 {name=l68 lab=REFD}
C {lab_pin.sym} 20 2550 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 2520 0 1 {name=l70 lab=VSS}
T {reference current copy} -60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2520 0 0 {name=RSWREF
w=2u
l=180u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 2490 0 1 {name=l71 lab=VDDCLK}
C {lab_pin.sym} 420 2550 0 1 {name=l72 lab=REFLVL}
T {replica load, its drop sets the load common mode and so the swing} 360 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2520 0 0 {name=RAVERP
w=0.5u
l=48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 2490 0 1 {name=l73 lab=CMLP}
C {lab_pin.sym} 840 2550 0 1 {name=l74 lab=CMAVG}
T {25 k, the load common mode carries the whole tail current} 780 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2520 0 0 {name=RAVERN
w=0.5u
l=48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 2490 0 1 {name=l75 lab=CMLN}
C {lab_pin.sym} 1260 2550 0 1 {name=l76 lab=CMAVG}
T {25 k, the load common mode carries the whole tail current} 1200 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2520 0 0 {name=CAVER
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 2490 0 1 {name=l77 lab=CMAVG}
C {lab_pin.sym} 1680 2550 0 1 {name=l78 lab=VSS}
T {30 fF, pole near 400 MHz} 1620 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2520 0 0 {name=RSVIN
w=0.5u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 2490 0 1 {name=l79 lab=CMAVG}
C {lab_pin.sym} 2100 2550 0 1 {name=l80 lab=SVIN}
T {5 k, the servo bench opens the loop here} 2040 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2940 0 0 {name=MSVB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l81 lab=PSV}
C {lab_pin.sym} -20 2940 0 0 {name=l82 lab=NBIAS}
C {lab_pin.sym} 20 2970 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 2940 0 1 {name=l84 lab=VSS}
T {20 uA} -60 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2940 0 0 {name=MSVD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2910 0 1 {name=l85 lab=VGB}
C {lab_pin.sym} 400 2940 0 0 {name=l86 lab=PSV}
C {lab_pin.sym} 440 2970 0 1 {name=l87 lab=PSV}
C {lab_pin.sym} 440 2940 0 1 {name=l88 lab=VGB}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2940 0 0 {name=MSVT l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2910 0 1 {name=l89 lab=VGB}
C {lab_pin.sym} 820 2940 0 0 {name=l90 lab=PSV}
C {lab_pin.sym} 860 2970 0 1 {name=l91 lab=SVT}
C {lab_pin.sym} 860 2940 0 1 {name=l92 lab=VGB}
T {80 uA tail for a servo near 30 MHz} 780 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2940 0 0 {name=MSVIP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2910 0 1 {name=l93 lab=SVT}
C {lab_pin.sym} 1240 2940 0 0 {name=l94 lab=SVIN}
C {lab_pin.sym} 1280 2970 0 1 {name=l95 lab=SVO}
C {lab_pin.sym} 1280 2940 0 1 {name=l96 lab=VGB}
T {diode side is the noninverting input} 1200 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2940 0 0 {name=MSVIN l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2910 0 1 {name=l97 lab=SVT}
C {lab_pin.sym} 1660 2940 0 0 {name=l98 lab=REFLVL}
C {lab_pin.sym} 1700 2970 0 1 {name=l99 lab=VTAIL}
C {lab_pin.sym} 1700 2940 0 1 {name=l100 lab=VGB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2940 0 0 {name=MSVMD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2910 0 1 {name=l101 lab=SVO}
C {lab_pin.sym} 2080 2940 0 0 {name=l102 lab=SVO}
C {lab_pin.sym} 2120 2970 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2120 2940 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=MSVMO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l105 lab=VTAIL}
C {lab_pin.sym} -20 3360 0 0 {name=l106 lab=SVO}
C {lab_pin.sym} 20 3390 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 3360 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 3360 0 0 {name=CCOMP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 3330 0 1 {name=l109 lab=VTAIL}
C {lab_pin.sym} 420 3390 0 1 {name=l110 lab=VSS}
T {1 pF, with the tail gates sets the servo bandwidth near 40 MHz} 360 3420 0 0 0.2 0.2 {}
T {GATE LEVEL} -40 3630 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3780 0 0 {name=MGLN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3750 0 1 {name=l111 lab=PGL}
C {lab_pin.sym} -20 3780 0 0 {name=l112 lab=REFD}
C {lab_pin.sym} 20 3810 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 20 3780 0 1 {name=l114 lab=VSS}
T {a quarter of the reference} -60 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3780 0 0 {name=MGLD l=4u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3750 0 1 {name=l115 lab=VGB}
C {lab_pin.sym} 400 3780 0 0 {name=l116 lab=PGL}
C {lab_pin.sym} 440 3810 0 1 {name=l117 lab=PGL}
C {lab_pin.sym} 440 3780 0 1 {name=l118 lab=VGB}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3780 0 0 {name=MGLO l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3750 0 1 {name=l119 lab=VGB}
C {lab_pin.sym} 820 3780 0 0 {name=l120 lab=PGL}
C {lab_pin.sym} 860 3810 0 1 {name=l121 lab=VTOP}
C {lab_pin.sym} 860 3780 0 1 {name=l122 lab=VGB}
T {a twentieth of the reference into the replica} 780 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3780 0 0 {name=RHALF
w=0.5u
l=870u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 3750 0 1 {name=l123 lab=VTOP}
C {lab_pin.sym} 1260 3810 0 1 {name=l124 lab=VGLOW}
T {half the gate swing} 1200 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3780 0 0 {name=MGLREP l=0.13u w=2000u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3750 0 1 {name=l125 lab=VGLOW}
C {lab_pin.sym} 1660 3780 0 0 {name=l126 lab=VGLOW}
C {lab_pin.sym} 1700 3810 0 1 {name=l127 lab=VRB}
C {lab_pin.sym} 1700 3780 0 1 {name=l128 lab=VSS}
T {0.5 nA per um, the switch at VRB in hold} 1620 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3780 0 0 {name=CTOP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 3750 0 1 {name=l129 lab=VTOP}
C {lab_pin.sym} 2100 3810 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MMIDB l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l131 lab=PMB}
C {lab_pin.sym} -20 4200 0 0 {name=l132 lab=NBIAS}
C {lab_pin.sym} 20 4230 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 20 4200 0 1 {name=l134 lab=VSS}
T {120 uA} -60 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4200 0 0 {name=MMIDD l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4170 0 1 {name=l135 lab=VGB}
C {lab_pin.sym} 400 4200 0 0 {name=l136 lab=PMB}
C {lab_pin.sym} 440 4230 0 1 {name=l137 lab=PMB}
C {lab_pin.sym} 440 4200 0 1 {name=l138 lab=VGB}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4200 0 0 {name=MMIDT l=1u w=4u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4170 0 1 {name=l139 lab=VGB}
C {lab_pin.sym} 820 4200 0 0 {name=l140 lab=PMB}
C {lab_pin.sym} 860 4230 0 1 {name=l141 lab=MDT}
C {lab_pin.sym} 860 4200 0 1 {name=l142 lab=VGB}
T {360 uA tail takes back a supply step quickly} 780 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4200 0 0 {name=MMIDIP l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4170 0 1 {name=l143 lab=MDT}
C {lab_pin.sym} 1240 4200 0 0 {name=l144 lab=VTOP}
C {lab_pin.sym} 1280 4230 0 1 {name=l145 lab=MDO}
C {lab_pin.sym} 1280 4200 0 1 {name=l146 lab=VGB}
C {sg13g2_pr/rppd.sym} 1680 4200 0 0 {name=RMIDFB
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 4170 0 1 {name=l147 lab=VMID}
C {lab_pin.sym} 1680 4230 0 1 {name=l148 lab=MIDFB}
T {10 k, the servo bench opens the loop here} 1620 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4200 0 0 {name=MMIDIN l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4170 0 1 {name=l149 lab=MDT}
C {lab_pin.sym} 2080 4200 0 0 {name=l150 lab=MIDFB}
C {lab_pin.sym} 2120 4230 0 1 {name=l151 lab=VMID}
C {lab_pin.sym} 2120 4200 0 1 {name=l152 lab=VGB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4620 0 0 {name=MMIDMD l=1u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4590 0 1 {name=l153 lab=MDO}
C {lab_pin.sym} -20 4620 0 0 {name=l154 lab=MDO}
C {lab_pin.sym} 20 4650 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 20 4620 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4620 0 0 {name=MMIDMO l=1u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4590 0 1 {name=l157 lab=VMID}
C {lab_pin.sym} 400 4620 0 0 {name=l158 lab=MDO}
C {lab_pin.sym} 440 4650 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 440 4620 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 4620 0 0 {name=CMID
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 4590 0 1 {name=l161 lab=VMID}
C {lab_pin.sym} 840 4650 0 1 {name=l162 lab=VSS}
T {5 pF, takes the charge the coupling caps dump in a supply step} 780 4680 0 0 0.2 0.2 {}
T {STROBE} -40 4890 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5040 0 0 {name=MSENSE l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5010 0 1 {name=l163 lab=SENSE}
C {lab_pin.sym} -20 5040 0 0 {name=l164 lab=GATE}
C {lab_pin.sym} 20 5070 0 1 {name=l165 lab=VRB}
C {lab_pin.sym} 20 5040 0 1 {name=l166 lab=VSS}
T {switch replica, wide so it trips low on the edge, which is steepest at ss_cold, and the corner delays draw together} -60 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 5040 0 0 {name=RSENSE
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 5010 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 420 5070 0 1 {name=l168 lab=SENSE}
T {2.6 k} 360 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5040 0 0 {name=MS1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5010 0 1 {name=l169 lab=S1}
C {lab_pin.sym} 820 5040 0 0 {name=l170 lab=SENSE}
C {lab_pin.sym} 860 5070 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 860 5040 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5040 0 0 {name=MS1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5010 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1240 5040 0 0 {name=l174 lab=SENSE}
C {lab_pin.sym} 1280 5070 0 1 {name=l175 lab=S1}
C {lab_pin.sym} 1280 5040 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/rppd.sym} 1680 5040 0 0 {name=RDLY
w=1u
l=2.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 5010 0 1 {name=l177 lab=S1}
C {lab_pin.sym} 1680 5070 0 1 {name=l178 lab=S1D}
T {700 ohm, trims the strobe delay} 1620 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5040 0 0 {name=MS2N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5010 0 1 {name=l179 lab=S2}
C {lab_pin.sym} 2080 5040 0 0 {name=l180 lab=S1D}
C {lab_pin.sym} 2120 5070 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 2120 5040 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5460 0 0 {name=MS2P l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} -20 5460 0 0 {name=l184 lab=S1D}
C {lab_pin.sym} 20 5490 0 1 {name=l185 lab=S2}
C {lab_pin.sym} 20 5460 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 5460 0 0 {name=MS3N l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5430 0 1 {name=l187 lab=S3}
C {lab_pin.sym} 400 5460 0 0 {name=l188 lab=S2}
C {lab_pin.sym} 440 5490 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 440 5460 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 5460 0 0 {name=MS3P l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 5430 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 820 5460 0 0 {name=l192 lab=S2}
C {lab_pin.sym} 860 5490 0 1 {name=l193 lab=S3}
C {lab_pin.sym} 860 5460 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 5460 0 0 {name=MS4N l=0.13u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5430 0 1 {name=l195 lab=STROBE}
C {lab_pin.sym} 1240 5460 0 0 {name=l196 lab=S3}
C {lab_pin.sym} 1280 5490 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1280 5460 0 1 {name=l198 lab=VSS}
T {fifteen comparator clocks} 1200 5520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5460 0 0 {name=MS4P l=0.13u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5430 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 1660 5460 0 0 {name=l200 lab=S3}
C {lab_pin.sym} 1700 5490 0 1 {name=l201 lab=STROBE}
C {lab_pin.sym} 1700 5460 0 1 {name=l202 lab=VDD}
T {fifteen comparator clocks} 1620 5520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5460 0 0 {name=MS5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5430 0 1 {name=l203 lab=CLKOUT}
C {lab_pin.sym} 2080 5460 0 0 {name=l204 lab=STROBE}
C {lab_pin.sym} 2120 5490 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2120 5460 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5880 0 0 {name=MS5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5850 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} -20 5880 0 0 {name=l208 lab=STROBE}
C {lab_pin.sym} 20 5910 0 1 {name=l209 lab=CLKOUT}
C {lab_pin.sym} 20 5880 0 1 {name=l210 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 420 5880 0 0 {name=CWSTROBE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 5850 0 1 {name=l211 lab=STROBE}
C {lab_pin.sym} 420 5910 0 1 {name=l212 lab=VSS}
T {wire along the comparator bank} 360 5940 0 0 0.2 0.2 {}
