v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VGB}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=CAL}
C {opin.sym} -600 -320 0 0 {name=p5 lab=NBIAS}
C {opin.sym} -600 -300 0 0 {name=p6 lab=PBIAS}
C {opin.sym} -600 -280 0 0 {name=p7 lab=CALH}
C {opin.sym} -600 -260 0 0 {name=p8 lab=CALHB}
T {REFERENCE CURRENT AND MIRRORS} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1
w=1e-6
l=194e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=NBIAS}
T {about 50k, 20 uA at tt with 0.5 V across M1} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {the NBIAS unit, mirrored with l=1u} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l7 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 380 -100 0 1 {name=l8 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 420 -70 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {four NBIAS units, 80 uA into the PMOS diode} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 380 -300 0 1 {name=l12 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {4 source fingers, settles 10 pF of mirror gates} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l15 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 800 -70 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {holds NBIAS against kickback} 860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C2
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -270 0 1 {name=l18 sig_type=std_logic lab=PBIAS}
T {holds PBIAS against the bus swing} 860 -320 0 0 0.2 0.2 {}
T {CAL LEVEL SHIFTER} -600 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=CALB}
C {lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {CAL inverter on VDD} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=CALB}
C {lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {half of M4, logic threshold near VDD/2} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l27 sig_type=std_logic lab=SHIFTB}
C {lab_pin.sym} 380 300 0 1 {name=l28 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 420 330 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {strong enough to flip M8 at 1.08 V} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 780 300 0 1 {name=l32 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {as M6} 860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l35 sig_type=std_logic lab=SHIFTB}
C {lab_pin.sym} 380 150 0 1 {name=l36 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 420 120 0 1 {name=l37 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 420 150 0 1 {name=l38 sig_type=std_logic lab=VGB}
T {weak latch load} 460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l39 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 780 150 0 1 {name=l40 sig_type=std_logic lab=SHIFTB}
C {lab_pin.sym} 820 120 0 1 {name=l41 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 820 150 0 1 {name=l42 sig_type=std_logic lab=VGB}
T {as M8} 860 130 0 0 0.2 0.2 {}
T {OUTPUT DRIVERS ON VGB} -600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l43 sig_type=std_logic lab=CALH}
C {lab_pin.sym} -20 500 0 0 {name=l44 sig_type=std_logic lab=SHIFTB}
C {lab_pin.sym} 20 470 0 1 {name=l45 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 20 500 0 1 {name=l46 sig_type=std_logic lab=VGB}
T {fifteen 4 fF gates and the wire} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=CALH}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=SHIFTB}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {static load, no speed needed} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l51 sig_type=std_logic lab=CALHB}
C {lab_pin.sym} 380 500 0 1 {name=l52 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 420 470 0 1 {name=l53 sig_type=std_logic lab=VGB}
C {lab_pin.sym} 420 500 0 1 {name=l54 sig_type=std_logic lab=VGB}
T {as M10} 460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l55 sig_type=std_logic lab=CALHB}
C {lab_pin.sym} 380 600 0 1 {name=l56 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 420 630 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {as M11} 460 580 0 0 0.2 0.2 {}
