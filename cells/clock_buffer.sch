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
C {ipin.sym} -400 -420 0 0 {name=p6 lab=NBIAS}
C {opin.sym} -400 -400 0 0 {name=p7 lab=GATE}
C {opin.sym} -400 -380 0 0 {name=p8 lab=GATED}
C {opin.sym} -400 -360 0 0 {name=p9 lab=STROBE}
C {opin.sym} -400 -340 0 0 {name=p10 lab=CLKOUT}
T {INPUT COUPLING} -40 0 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CINP
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l0 lab=CKP}
C {lab_pin.sym} 0 180 0 1 {name=l1 lab=INGP}
T {3 pF, fifteen times the pair gate} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 150 0 0 {name=CINN
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l2 lab=CKN}
C {lab_pin.sym} 420 180 0 1 {name=l3 lab=INGN}
T {3 pF, fifteen times the pair gate} 360 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 150 0 0 {name=RINP
w=1u
l=3.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 120 0 1 {name=l4 lab=VCMIN}
C {lab_pin.sym} 840 180 0 1 {name=l5 lab=INGP}
T {1 k, high-pass corner near 50 MHz} 780 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 150 0 0 {name=RINN
w=1u
l=3.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 120 0 1 {name=l6 lab=VCMIN}
C {lab_pin.sym} 1260 180 0 1 {name=l7 lab=INGN}
T {1 k, high-pass corner near 50 MHz} 1200 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 150 0 0 {name=CCM
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 120 0 1 {name=l8 lab=VCMIN}
C {lab_pin.sym} 1680 180 0 1 {name=l9 lab=VSS}
T {0.6 pF keeps clock ripple off the input bias} 1620 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MCMR l=0.13u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l10 lab=VCMIN}
C {lab_pin.sym} 2080 150 0 0 {name=l11 lab=PVREF}
C {lab_pin.sym} 2120 180 0 1 {name=l12 lab=CMS}
C {lab_pin.sym} 2120 150 0 1 {name=l13 lab=VSS}
T {follower with the pair's threshold, a low threshold draws more drop and lowers the common mode} 2040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 570 0 0 {name=RCMS
w=2u
l=6.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 540 0 1 {name=l14 lab=CMS}
C {lab_pin.sym} 0 600 0 1 {name=l15 lab=VSS}
T {0.82 k, with RCMV sets the follower current} -60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 570 0 0 {name=RCMT
w=2u
l=11.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 540 0 1 {name=l300 lab=VDDCLK}
C {lab_pin.sym} 420 600 0 1 {name=l301 lab=VCMIN}
T {1.5 k from VDDCLK, so the common mode, the tail and the pair move with the supply} 360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 570 0 0 {name=RCMV
w=0.5u
l=18.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 540 0 1 {name=l302 lab=VDDCLK}
C {lab_pin.sym} 840 600 0 1 {name=l303 lab=CMS}
T {9.5 k, VCMIN rises 3 to 5 % more than VDDCLK because the pair's body effect holds the tail back} 780 630 0 0 0.2 0.2 {}
T {CML STAGE} -40 1260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1410 0 0 {name=MPAIRP l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1380 0 1 {name=l16 lab=CMLN}
C {lab_pin.sym} -20 1410 0 0 {name=l17 lab=INGP}
C {lab_pin.sym} 20 1440 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 20 1410 0 1 {name=l19 lab=VSS}
T {gm near 9 per mA, steepest edge with its own drain load} -60 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1410 0 0 {name=MPAIRN l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1380 0 1 {name=l20 lab=CMLP}
C {lab_pin.sym} 400 1410 0 0 {name=l21 lab=INGN}
C {lab_pin.sym} 440 1440 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 440 1410 0 1 {name=l23 lab=VSS}
T {gm near 9 per mA, steepest edge with its own drain load} 360 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1410 0 0 {name=MTAIL l=0.35u w=7u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1380 0 1 {name=l24 lab=TAIL}
C {lab_pin.sym} 820 1410 0 0 {name=l25 lab=VTAIL}
C {lab_pin.sym} 860 1440 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 860 1410 0 1 {name=l27 lab=VSS}
T {560 um at 0.35 um, a small gate that the servo moves in a few cycles, 36 mV above saturation at ss_cold} 780 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1410 0 0 {name=RLOADP
w=2u
l=2.0u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 1380 0 1 {name=l28 lab=VDDCLK}
C {lab_pin.sym} 1260 1440 0 1 {name=l29 lab=CMLP}
T {290 ohm, the lowest load the power allows for the edge} 1200 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1410 0 0 {name=RLOADN
w=2u
l=2.0u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 1380 0 1 {name=l30 lab=VDDCLK}
C {lab_pin.sym} 1680 1440 0 1 {name=l31 lab=CMLN}
T {290 ohm, the lowest load the power allows for the edge} 1620 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1410 0 0 {name=CWCMLP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2100 1380 0 1 {name=l32 lab=CMLP}
C {lab_pin.sym} 2100 1440 0 1 {name=l33 lab=VSS}
T {coupling cap bottom plate and wire} 2040 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1830 0 0 {name=CWCMLN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1800 0 1 {name=l34 lab=CMLN}
C {lab_pin.sym} 0 1860 0 1 {name=l35 lab=VSS}
T {coupling cap bottom plate and wire} -60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1830 0 0 {name=CGATE
model=cap_cmim
w=31.5u
l=31.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 1800 0 1 {name=l36 lab=GATE}
C {lab_pin.sym} 420 1860 0 1 {name=l37 lab=CMLP}
T {1.5 pF, 20 times the gate node} 360 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1830 0 0 {name=CGATED
model=cap_cmim
w=31.5u
l=31.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 1800 0 1 {name=l38 lab=GATED}
C {lab_pin.sym} 840 1860 0 1 {name=l39 lab=CMLN}
T {same as GATE for equal settling} 780 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1830 0 0 {name=RBIASG
w=0.5u
l=28u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 1800 0 1 {name=l40 lab=VBIAS}
C {lab_pin.sym} 1260 1860 0 1 {name=l41 lab=GATE}
T {14.7 k, the level loop holds the gate mean itself, so a longer time constant only lowers the tilt} 1200 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1830 0 0 {name=RBIASD
w=0.5u
l=28u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 1800 0 1 {name=l42 lab=VBIAS}
C {lab_pin.sym} 1680 1860 0 1 {name=l43 lab=GATED}
T {14.7 k, the same as GATE} 1620 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1830 0 0 {name=CWGATE model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1800 0 1 {name=l44 lab=GATE}
C {lab_pin.sym} 2100 1860 0 1 {name=l45 lab=VSS}
T {wire to the switches} 2040 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2250 0 0 {name=CWGATED model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2220 0 1 {name=l46 lab=GATED}
C {lab_pin.sym} 0 2280 0 1 {name=l47 lab=VSS}
T {wire to the dummies} -60 2310 0 0 0.2 0.2 {}
T {REFERENCE} -40 2940 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 3090 0 0 {name=RDIVT
w=0.5u
l=227u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3060 0 1 {name=l48 lab=VGB}
C {lab_pin.sym} 0 3120 0 1 {name=l49 lab=VX}
T {120 k, 10 uA divider} -60 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3090 0 0 {name=RDIVB
w=0.5u
l=56.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 3060 0 1 {name=l50 lab=VX}
C {lab_pin.sym} 420 3120 0 1 {name=l51 lab=VSS}
T {30 k, VX is a fifth of VGB} 360 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3090 0 0 {name=CDIV
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 3060 0 1 {name=l52 lab=VX}
C {lab_pin.sym} 840 3120 0 1 {name=l53 lab=VSS}
T {filters the divider} 780 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3090 0 0 {name=MTB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3060 0 1 {name=l54 lab=PTAIL}
C {lab_pin.sym} 1240 3090 0 0 {name=l55 lab=NBIAS}
C {lab_pin.sym} 1280 3120 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1280 3090 0 1 {name=l57 lab=VSS}
T {20 uA for the three amplifier tails} 1200 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3090 0 0 {name=MTD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3060 0 1 {name=l58 lab=VGB}
C {lab_pin.sym} 1660 3090 0 0 {name=l59 lab=PTAIL}
C {lab_pin.sym} 1700 3120 0 1 {name=l60 lab=PTAIL}
C {lab_pin.sym} 1700 3090 0 1 {name=l61 lab=VGB}
T {diode for the three amplifier tails} 1620 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3090 0 0 {name=MVIT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3060 0 1 {name=l62 lab=VGB}
C {lab_pin.sym} 2080 3090 0 0 {name=l63 lab=PTAIL}
C {lab_pin.sym} 2120 3120 0 1 {name=l64 lab=VIT}
C {lab_pin.sym} 2120 3090 0 1 {name=l65 lab=VGB}
T {20 uA tail} 2040 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3510 0 0 {name=MVIP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3480 0 1 {name=l66 lab=VIT}
C {lab_pin.sym} -20 3510 0 0 {name=l67 lab=VIS}
C {lab_pin.sym} 20 3540 0 1 {name=l68 lab=VIO}
C {lab_pin.sym} 20 3510 0 1 {name=l69 lab=VGB}
T {diode side is the noninverting input} -60 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3510 0 0 {name=MVIN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3480 0 1 {name=l70 lab=VIT}
C {lab_pin.sym} 400 3510 0 0 {name=l71 lab=VX}
C {lab_pin.sym} 440 3540 0 1 {name=l72 lab=PVREF}
C {lab_pin.sym} 440 3510 0 1 {name=l73 lab=VGB}
T {matches MVIP} 360 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3510 0 0 {name=MVIMD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3480 0 1 {name=l74 lab=VIO}
C {lab_pin.sym} 820 3510 0 0 {name=l75 lab=VIO}
C {lab_pin.sym} 860 3540 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 860 3510 0 1 {name=l77 lab=VSS}
T {mirror load, long for gain} 780 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3510 0 0 {name=MVIMO l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3480 0 1 {name=l78 lab=PVREF}
C {lab_pin.sym} 1240 3510 0 0 {name=l79 lab=VIO}
C {lab_pin.sym} 1280 3540 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1280 3510 0 1 {name=l81 lab=VSS}
T {mirror load, long for gain} 1200 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3510 0 0 {name=CPV
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 3480 0 1 {name=l82 lab=VGB}
C {lab_pin.sym} 1680 3540 0 1 {name=l83 lab=PVREF}
T {dominant pole of the reference loop} 1620 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3510 0 0 {name=MREFP l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3480 0 1 {name=l84 lab=VGB}
C {lab_pin.sym} 2080 3510 0 0 {name=l85 lab=PVREF}
C {lab_pin.sym} 2120 3540 0 1 {name=l86 lab=VIS}
C {lab_pin.sym} 2120 3510 0 1 {name=l87 lab=VGB}
T {two units, 20 uA} 2040 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3930 0 0 {name=RS
w=0.5u
l=28.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 3900 0 1 {name=l88 lab=VIS}
C {lab_pin.sym} 0 3960 0 1 {name=l89 lab=VSS}
T {15 k, VX across it sets the unit current} -60 3990 0 0 0.2 0.2 {}
T {SWING SERVO} -40 4620 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4770 0 0 {name=MREFS l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4740 0 1 {name=l90 lab=VGB}
C {lab_pin.sym} -20 4770 0 0 {name=l91 lab=PVREF}
C {lab_pin.sym} 20 4800 0 1 {name=l92 lab=SINKG}
C {lab_pin.sym} 20 4770 0 1 {name=l93 lab=VGB}
T {two units} -60 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4770 0 0 {name=MSINKD l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4740 0 1 {name=l94 lab=SINKG}
C {lab_pin.sym} 400 4770 0 0 {name=l95 lab=SINKG}
C {lab_pin.sym} 440 4800 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 440 4770 0 1 {name=l97 lab=VSS}
T {diode of the sink, as MSINK} 360 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4770 0 0 {name=MSINK l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4740 0 1 {name=l98 lab=SINKC}
C {lab_pin.sym} 820 4770 0 0 {name=l99 lab=SINKG}
C {lab_pin.sym} 860 4800 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 860 4770 0 1 {name=l101 lab=VSS}
T {20 uA} 780 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4770 0 0 {name=MSINKC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4740 0 1 {name=l102 lab=REFTAP}
C {lab_pin.sym} 1240 4770 0 0 {name=l103 lab=PVREF}
C {lab_pin.sym} 1280 4800 0 1 {name=l104 lab=SINKC}
C {lab_pin.sym} 1280 4770 0 1 {name=l105 lab=VSS}
T {cascode biased from VGB, so the reference drop does not follow VDDCLK} 1200 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 4770 0 0 {name=RSWREF
w=0.5u
l=41.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 4740 0 1 {name=l106 lab=VDDCLK}
C {lab_pin.sym} 1680 4800 0 1 {name=l107 lab=REFTAP}
T {21 k, its drop is half the CML swing} 1620 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 4770 0 0 {name=RLR1
w=0.5u
l=37.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 4740 0 1 {name=l108 lab=CMLP}
C {lab_pin.sym} 2100 4800 0 1 {name=l109 lab=TAPR}
T {19 k to each side, TAPR is the CML common mode, half the swing below VDDCLK} 2040 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5190 0 0 {name=RLR2
w=0.5u
l=37.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 5160 0 1 {name=l110 lab=CMLN}
C {lab_pin.sym} 0 5220 0 1 {name=l111 lab=TAPR}
T {as RLR1 on the other side} -60 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 5190 0 0 {name=RSVIN
w=0.5u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 5160 0 1 {name=l120 lab=TAPR}
C {lab_pin.sym} 1260 5220 0 1 {name=l121 lab=SVIN}
T {5 k, the servo bench opens the loop here} 1200 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5190 0 0 {name=MSVT l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5160 0 1 {name=l122 lab=VGB}
C {lab_pin.sym} 1660 5190 0 0 {name=l123 lab=PTAIL}
C {lab_pin.sym} 1700 5220 0 1 {name=l124 lab=SVT}
C {lab_pin.sym} 1700 5190 0 1 {name=l125 lab=VGB}
T {40 uA tail} 1620 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5190 0 0 {name=MSVIP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5160 0 1 {name=l126 lab=SVT}
C {lab_pin.sym} 2080 5190 0 0 {name=l127 lab=SVIN}
C {lab_pin.sym} 2120 5220 0 1 {name=l128 lab=SVO}
C {lab_pin.sym} 2120 5190 0 1 {name=l129 lab=VGB}
T {diode side is the noninverting input} 2040 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5610 0 0 {name=MSVIN l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5580 0 1 {name=l130 lab=SVT}
C {lab_pin.sym} -20 5610 0 0 {name=l131 lab=REFTAP}
C {lab_pin.sym} 20 5640 0 1 {name=l132 lab=VTAIL}
C {lab_pin.sym} 20 5610 0 1 {name=l133 lab=VGB}
T {matches MSVIP} -60 5670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 5610 0 0 {name=MSVMD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5580 0 1 {name=l134 lab=SVO}
C {lab_pin.sym} 400 5610 0 0 {name=l135 lab=SVO}
C {lab_pin.sym} 440 5640 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 440 5610 0 1 {name=l137 lab=VSS}
T {mirror load} 360 5670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5610 0 0 {name=MSVMO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5580 0 1 {name=l138 lab=VTAIL}
C {lab_pin.sym} 820 5610 0 0 {name=l139 lab=SVO}
C {lab_pin.sym} 860 5640 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 860 5610 0 1 {name=l141 lab=VSS}
T {mirror load} 780 5670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 5610 0 0 {name=CCOMP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 5580 0 1 {name=l142 lab=VTAIL}
C {lab_pin.sym} 1260 5640 0 1 {name=l143 lab=VSS}
T {1 pF, with the tail gates sets the servo bandwidth} 1200 5670 0 0 0.2 0.2 {}
T {INPUT BIAS CURRENT} -40 6300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6450 0 0 {name=MCMSINK l=2u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6420 0 1 {name=l144 lab=VCMIN}
C {lab_pin.sym} -20 6450 0 0 {name=l145 lab=SINKG}
C {lab_pin.sym} 20 6480 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 20 6450 0 1 {name=l147 lab=VSS}
T {eight sink units, 80 uA of the common-mode drop} -60 6510 0 0 0.2 0.2 {}
T {GATE LEVEL} -40 7140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7290 0 0 {name=MREPI l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7260 0 1 {name=l148 lab=VGB}
C {lab_pin.sym} -20 7290 0 0 {name=l149 lab=PVREF}
C {lab_pin.sym} 20 7320 0 1 {name=l150 lab=LVD}
C {lab_pin.sym} 20 7290 0 1 {name=l151 lab=VGB}
T {one unit, the crossing current of the replica} -60 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 7290 0 0 {name=MLEVEL l=0.13u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 7260 0 1 {name=l152 lab=LVD}
C {lab_pin.sym} 400 7290 0 0 {name=l153 lab=REPG}
C {lab_pin.sym} 440 7320 0 1 {name=l154 lab=V05}
C {lab_pin.sym} 440 7290 0 1 {name=l155 lab=VSS}
T {switch replica, 10 uA is 100 nA times W/L} 360 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 7290 0 0 {name=RLEVEL
w=0.5u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 7260 0 1 {name=l156 lab=VMID}
C {lab_pin.sym} 840 7320 0 1 {name=l157 lab=REPG}
T {5 k, the servo bench opens the loop here} 780 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 7290 0 0 {name=RLVD
w=0.5u
l=37.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 7260 0 1 {name=l158 lab=LVD}
C {lab_pin.sym} 1260 7320 0 1 {name=l159 lab=V15}
T {20 k, replica gain near 5 and its pole far above the loop} 1200 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 7290 0 0 {name=MV15 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 7260 0 1 {name=l160 lab=VGB}
C {lab_pin.sym} 1660 7290 0 0 {name=l161 lab=PVREF}
C {lab_pin.sym} 1700 7320 0 1 {name=l162 lab=V15}
C {lab_pin.sym} 1700 7290 0 1 {name=l163 lab=VGB}
T {one unit} 1620 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 7290 0 0 {name=RV15
w=0.5u
l=18.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 7260 0 1 {name=l164 lab=V15}
C {lab_pin.sym} 2100 7320 0 1 {name=l165 lab=V05}
T {10 k, 0.1 V across the replica} 2040 7350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 7710 0 0 {name=RV05
w=1u
l=9.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 7680 0 1 {name=l166 lab=V05}
C {lab_pin.sym} 0 7740 0 1 {name=l167 lab=VSS}
T {2.5 k, two units give the input common mode} -60 7770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 7710 0 0 {name=MLVT l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 7680 0 1 {name=l168 lab=VGB}
C {lab_pin.sym} 400 7710 0 0 {name=l169 lab=PTAIL}
C {lab_pin.sym} 440 7740 0 1 {name=l170 lab=LVT}
C {lab_pin.sym} 440 7710 0 1 {name=l171 lab=VGB}
T {80 uA tail, it drives the gates through RBIASG and RBIASD} 360 7770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 7710 0 0 {name=MLVIP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 7680 0 1 {name=l172 lab=LVT}
C {lab_pin.sym} 820 7710 0 0 {name=l173 lab=LVD}
C {lab_pin.sym} 860 7740 0 1 {name=l174 lab=LVO}
C {lab_pin.sym} 860 7710 0 1 {name=l175 lab=VGB}
T {diode side is the noninverting input} 780 7770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 7710 0 0 {name=MLVIN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 7680 0 1 {name=l176 lab=LVT}
C {lab_pin.sym} 1240 7710 0 0 {name=l177 lab=V15}
C {lab_pin.sym} 1280 7740 0 1 {name=l178 lab=VBIAS}
C {lab_pin.sym} 1280 7710 0 1 {name=l179 lab=VGB}
T {matches MLVIP} 1200 7770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 7710 0 0 {name=MLVMD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 7680 0 1 {name=l180 lab=LVO}
C {lab_pin.sym} 1660 7710 0 0 {name=l181 lab=LVO}
C {lab_pin.sym} 1700 7740 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1700 7710 0 1 {name=l183 lab=VSS}
T {mirror load} 1620 7770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 7710 0 0 {name=MLVMO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 7680 0 1 {name=l184 lab=VBIAS}
C {lab_pin.sym} 2080 7710 0 0 {name=l185 lab=LVO}
C {lab_pin.sym} 2120 7740 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2120 7710 0 1 {name=l187 lab=VSS}
T {mirror load} 2040 7770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 8130 0 0 {name=RSENSEG
w=0.5u
l=94u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 8100 0 1 {name=l188 lab=GATE}
C {lab_pin.sym} 0 8160 0 1 {name=l189 lab=VMID}
T {50 k to each gate, VMID is the gate mean that the replica holds, and the clock cancels in it} -60 8190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 8130 0 0 {name=RSENSED
w=0.5u
l=94u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 8100 0 1 {name=l304 lab=GATED}
C {lab_pin.sym} 420 8160 0 1 {name=l305 lab=VMID}
T {as RSENSEG on the other side} 360 8190 0 0 0.2 0.2 {}
T {STROBE} -40 8820 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8970 0 0 {name=MSENSE l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8940 0 1 {name=l190 lab=RAMP}
C {lab_pin.sym} -20 8970 0 0 {name=l191 lab=GATE}
C {lab_pin.sym} 20 9000 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 20 8970 0 1 {name=l193 lab=VSS}
T {switch replica, holds the ramp while the switch tracks} -60 9030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 8970 0 0 {name=MRAMPC l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 8940 0 1 {name=l194 lab=VGB}
C {lab_pin.sym} 400 8970 0 0 {name=l195 lab=PVREF}
C {lab_pin.sym} 440 9000 0 1 {name=l196 lab=RAMPN}
C {lab_pin.sym} 440 8970 0 1 {name=l197 lab=VGB}
T {two units, a copy kept off the clock-rate ramp} 360 9030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 8970 0 0 {name=MRAMPN l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 8940 0 1 {name=l198 lab=RAMPN}
C {lab_pin.sym} 820 8970 0 0 {name=l199 lab=RAMPN}
C {lab_pin.sym} 860 9000 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 860 8970 0 1 {name=l201 lab=VSS}
T {diode of the ramp mirror} 780 9030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 8970 0 0 {name=MRAMPM l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 8940 0 1 {name=l202 lab=RAMPP}
C {lab_pin.sym} 1240 8970 0 0 {name=l203 lab=RAMPN}
C {lab_pin.sym} 1280 9000 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 1280 8970 0 1 {name=l205 lab=VSS}
T {copies the two units to the ramp source} 1200 9030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 8970 0 0 {name=MRAMPD l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 8940 0 1 {name=l206 lab=VGB}
C {lab_pin.sym} 1660 8970 0 0 {name=l207 lab=RAMPP}
C {lab_pin.sym} 1700 9000 0 1 {name=l208 lab=RAMPP}
C {lab_pin.sym} 1700 8970 0 1 {name=l209 lab=VGB}
T {diode of the ramp source} 1620 9030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 8970 0 0 {name=CRAMPP
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 8940 0 1 {name=l210 lab=VGB}
C {lab_pin.sym} 2100 9000 0 1 {name=l211 lab=RAMPP}
T {holds the ramp source gate against the ramp} 2040 9030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 9390 0 0 {name=MRAMP l=2u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 9360 0 1 {name=l212 lab=VGB}
C {lab_pin.sym} -20 9390 0 0 {name=l213 lab=RAMPP}
C {lab_pin.sym} 20 9420 0 1 {name=l214 lab=RAMP}
C {lab_pin.sym} 20 9390 0 1 {name=l215 lab=VGB}
T {100 uA from VGB so the delay does not follow VDD} -60 9450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 9390 0 0 {name=CRAMP
model=cap_cmim
w=1.8u
l=1.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 9360 0 1 {name=l216 lab=RAMP}
C {lab_pin.sym} 420 9420 0 1 {name=l217 lab=VSS}
T {5 fF beside the gate and junction load, centres STROBE in its window} 360 9450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 9390 0 0 {name=MS1N l=2u w=2u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 9360 0 1 {name=l218 lab=S1}
C {lab_pin.sym} 820 9390 0 0 {name=l219 lab=RAMPN}
C {lab_pin.sym} 860 9420 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 860 9390 0 1 {name=l221 lab=VSS}
T {240 uA sink mirrored from the unit current, off the slow NBIAS node} 780 9450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 9390 0 0 {name=MS1P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 9360 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 1240 9390 0 0 {name=l223 lab=RAMP}
C {lab_pin.sym} 1280 9420 0 1 {name=l224 lab=S1}
C {lab_pin.sym} 1280 9390 0 1 {name=l225 lab=VDD}
T {against the sink it trips near VDD less a PMOS threshold, later where the chain is fast} 1200 9450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 9390 0 0 {name=MS2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 9360 0 1 {name=l226 lab=S2}
C {lab_pin.sym} 1660 9390 0 0 {name=l227 lab=S1}
C {lab_pin.sym} 1700 9420 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 1700 9390 0 1 {name=l229 lab=VSS}
T {fast fall of S2 so that STROBE ends soon after GATE rises and the comparators get a full reset} 1620 9450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 9390 0 0 {name=MS2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 9360 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 2080 9390 0 0 {name=l231 lab=S1}
C {lab_pin.sym} 2120 9420 0 1 {name=l232 lab=S2}
C {lab_pin.sym} 2120 9390 0 1 {name=l233 lab=VDD}
T {strong pull-up, switches early in the fall of S1} 2040 9450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 9810 0 0 {name=MS3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 9780 0 1 {name=l234 lab=S3}
C {lab_pin.sym} -20 9810 0 0 {name=l235 lab=S2}
C {lab_pin.sym} 20 9840 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 20 9810 0 1 {name=l237 lab=VSS}
T {drives the STROBE driver, equal halves for a fast fall} -60 9870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 9810 0 0 {name=MS3P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 9780 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 400 9810 0 0 {name=l239 lab=S2}
C {lab_pin.sym} 440 9840 0 1 {name=l240 lab=S3}
C {lab_pin.sym} 440 9810 0 1 {name=l241 lab=VDD}
T {drives the STROBE driver} 360 9870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 9810 0 0 {name=MS4N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 9780 0 1 {name=l242 lab=STROBE}
C {lab_pin.sym} 820 9810 0 0 {name=l243 lab=S3}
C {lab_pin.sym} 860 9840 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 860 9810 0 1 {name=l245 lab=VSS}
T {only resets STROBE, light load on S3} 780 9870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 9810 0 0 {name=MS4P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 9780 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 1240 9810 0 0 {name=l247 lab=S3}
C {lab_pin.sym} 1280 9840 0 1 {name=l248 lab=STROBE}
C {lab_pin.sym} 1280 9810 0 1 {name=l249 lab=VDD}
T {fifteen comparator clocks and the wire} 1200 9870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 9810 0 0 {name=MS5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 9780 0 1 {name=l250 lab=CLKOUT}
C {lab_pin.sym} 1660 9810 0 0 {name=l251 lab=STROBE}
C {lab_pin.sym} 1700 9840 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 1700 9810 0 1 {name=l253 lab=VSS}
T {CLKOUT to one logic input} 1620 9870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 9810 0 0 {name=MS5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 9780 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 2080 9810 0 0 {name=l255 lab=STROBE}
C {lab_pin.sym} 2120 9840 0 1 {name=l256 lab=CLKOUT}
C {lab_pin.sym} 2120 9810 0 1 {name=l257 lab=VDD}
T {CLKOUT to one logic input} 2040 9870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 10230 0 0 {name=CWSTROBE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 10200 0 1 {name=l258 lab=STROBE}
C {lab_pin.sym} 0 10260 0 1 {name=l259 lab=VSS}
T {wire along the comparator bank} -60 10290 0 0 0.2 0.2 {}
