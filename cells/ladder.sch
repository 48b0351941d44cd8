v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=VRT}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=VRB}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=PBIAS}
C {opin.sym} -600 -300 0 0 {name=p6 lab=REF1}
C {opin.sym} -600 -280 0 0 {name=p7 lab=REF2}
C {opin.sym} -600 -260 0 0 {name=p8 lab=REF3}
C {opin.sym} -600 -240 0 0 {name=p9 lab=REF4}
C {opin.sym} -600 -220 0 0 {name=p10 lab=REF5}
C {opin.sym} -600 -200 0 0 {name=p11 lab=REF6}
C {opin.sym} -600 -180 0 0 {name=p12 lab=REF7}
C {opin.sym} -600 -160 0 0 {name=p13 lab=REF8}
C {opin.sym} -600 -140 0 0 {name=p14 lab=REF9}
C {opin.sym} -600 -120 0 0 {name=p15 lab=REF10}
C {opin.sym} -600 -100 0 0 {name=p16 lab=REF11}
C {opin.sym} -600 -80 0 0 {name=p17 lab=REF12}
C {opin.sym} -600 -60 0 0 {name=p18 lab=REF13}
C {opin.sym} -600 -40 0 0 {name=p19 lab=REF14}
C {opin.sym} -600 -20 0 0 {name=p20 lab=REF15}
T {REPLICA FOLLOWERS} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.35u w=131u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {0.52 mA for M3 and 0.1 mA into the ladder, 1 um over the ratio to centre the common mode over the corners} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M2 l=0.35u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l5 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 880 -300 0 1 {name=l6 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 920 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {0.52 mA for M4 less 0.1 mA from the ladder} 960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=VRT}
C {lab_pin.sym} 20 -130 0 1 {name=l11 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=TOP}
T {hold buffer follower density} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M4 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -100 0 1 {name=l14 sig_type=std_logic lab=VRB}
C {lab_pin.sym} 920 -130 0 1 {name=l15 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 920 -100 0 1 {name=l16 sig_type=std_logic lab=BOTTOM}
T {as M3} 960 -120 0 0 0.2 0.2 {}
T {LADDER} -600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 0 170 0 1 {name=l17 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 0 230 0 1 {name=l18 sig_type=std_logic lab=BOTTOM}
T {232 ohm each, 0.1 mA through the ladder at tt} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R2
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 200 170 0 1 {name=l19 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 200 230 0 1 {name=l20 sig_type=std_logic lab=REF1}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R3
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 400 170 0 1 {name=l21 sig_type=std_logic lab=REF3}
C {lab_pin.sym} 400 230 0 1 {name=l22 sig_type=std_logic lab=REF2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R4
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 600 170 0 1 {name=l23 sig_type=std_logic lab=REF4}
C {lab_pin.sym} 600 230 0 1 {name=l24 sig_type=std_logic lab=REF3}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R5
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 800 170 0 1 {name=l25 sig_type=std_logic lab=REF5}
C {lab_pin.sym} 800 230 0 1 {name=l26 sig_type=std_logic lab=REF4}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R6
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 1000 170 0 1 {name=l27 sig_type=std_logic lab=REF6}
C {lab_pin.sym} 1000 230 0 1 {name=l28 sig_type=std_logic lab=REF5}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R7
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 1200 170 0 1 {name=l29 sig_type=std_logic lab=REF7}
C {lab_pin.sym} 1200 230 0 1 {name=l30 sig_type=std_logic lab=REF6}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R8
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 1400 170 0 1 {name=l31 sig_type=std_logic lab=REF8}
C {lab_pin.sym} 1400 230 0 1 {name=l32 sig_type=std_logic lab=REF7}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R9
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 0 320 0 1 {name=l33 sig_type=std_logic lab=REF9}
C {lab_pin.sym} 0 380 0 1 {name=l34 sig_type=std_logic lab=REF8}
C {sg13g2_pr/rppd.sym} 200 350 0 0 {name=R10
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 200 320 0 1 {name=l35 sig_type=std_logic lab=REF10}
C {lab_pin.sym} 200 380 0 1 {name=l36 sig_type=std_logic lab=REF9}
C {sg13g2_pr/rppd.sym} 400 350 0 0 {name=R11
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 400 320 0 1 {name=l37 sig_type=std_logic lab=REF11}
C {lab_pin.sym} 400 380 0 1 {name=l38 sig_type=std_logic lab=REF10}
C {sg13g2_pr/rppd.sym} 600 350 0 0 {name=R12
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 600 320 0 1 {name=l39 sig_type=std_logic lab=REF12}
C {lab_pin.sym} 600 380 0 1 {name=l40 sig_type=std_logic lab=REF11}
C {sg13g2_pr/rppd.sym} 800 350 0 0 {name=R13
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 800 320 0 1 {name=l41 sig_type=std_logic lab=REF13}
C {lab_pin.sym} 800 380 0 1 {name=l42 sig_type=std_logic lab=REF12}
C {sg13g2_pr/rppd.sym} 1000 350 0 0 {name=R14
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 1000 320 0 1 {name=l43 sig_type=std_logic lab=REF14}
C {lab_pin.sym} 1000 380 0 1 {name=l44 sig_type=std_logic lab=REF13}
C {sg13g2_pr/rppd.sym} 1200 350 0 0 {name=R15
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 1200 320 0 1 {name=l45 sig_type=std_logic lab=REF15}
C {lab_pin.sym} 1200 380 0 1 {name=l46 sig_type=std_logic lab=REF14}
C {sg13g2_pr/rppd.sym} 1400 350 0 0 {name=R16
w=4e-6
l=3.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"
}
C {lab_pin.sym} 1400 320 0 1 {name=l47 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1400 380 0 1 {name=l48 sig_type=std_logic lab=REF15}
