v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=PU1}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {stack of four, slow and supply-sensitive} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=PU1}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=PU2}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VDD}
T {stack of four} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=PU2}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=PU3}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VDD}
T {stack of four} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=PU3}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=A}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=X}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VDD}
T {stack of four} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=X}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=A}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=PD3}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=VSS}
T {2:1 against the pull-up stack} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=PD3}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=A}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=PD2}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VSS}
T {stack of four} 400 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l25 lab=PD2}
C {lab_pin.sym} 600 260 0 0 {name=l26 lab=A}
C {lab_pin.sym} 640 290 0 1 {name=l27 lab=PD1}
C {lab_pin.sym} 640 260 0 1 {name=l28 lab=VSS}
T {stack of four} 660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 1 {name=l29 lab=PD1}
C {lab_pin.sym} 860 260 0 0 {name=l30 lab=A}
C {lab_pin.sym} 900 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 900 260 0 1 {name=l32 lab=VSS}
T {stack of four} 920 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 80 420 0 0 {name=l34 lab=X}
C {lab_pin.sym} 120 450 0 1 {name=l35 lab=PU5}
C {lab_pin.sym} 120 420 0 1 {name=l36 lab=VDD}
T {stack of four, slow and supply-sensitive} 140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 420 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l37 lab=PU5}
C {lab_pin.sym} 340 420 0 0 {name=l38 lab=X}
C {lab_pin.sym} 380 450 0 1 {name=l39 lab=PU6}
C {lab_pin.sym} 380 420 0 1 {name=l40 lab=VDD}
T {stack of four} 400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 420 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l41 lab=PU6}
C {lab_pin.sym} 600 420 0 0 {name=l42 lab=X}
C {lab_pin.sym} 640 450 0 1 {name=l43 lab=PU7}
C {lab_pin.sym} 640 420 0 1 {name=l44 lab=VDD}
T {stack of four} 660 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 420 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 390 0 1 {name=l45 lab=PU7}
C {lab_pin.sym} 860 420 0 0 {name=l46 lab=X}
C {lab_pin.sym} 900 450 0 1 {name=l47 lab=Y}
C {lab_pin.sym} 900 420 0 1 {name=l48 lab=VDD}
T {stack of four} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 80 580 0 0 {name=l50 lab=X}
C {lab_pin.sym} 120 610 0 1 {name=l51 lab=PD7}
C {lab_pin.sym} 120 580 0 1 {name=l52 lab=VSS}
T {2:1 against the pull-up stack} 140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 580 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l53 lab=PD7}
C {lab_pin.sym} 340 580 0 0 {name=l54 lab=X}
C {lab_pin.sym} 380 610 0 1 {name=l55 lab=PD6}
C {lab_pin.sym} 380 580 0 1 {name=l56 lab=VSS}
T {stack of four} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 580 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l57 lab=PD6}
C {lab_pin.sym} 600 580 0 0 {name=l58 lab=X}
C {lab_pin.sym} 640 610 0 1 {name=l59 lab=PD5}
C {lab_pin.sym} 640 580 0 1 {name=l60 lab=VSS}
T {stack of four} 660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 580 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 550 0 1 {name=l61 lab=PD5}
C {lab_pin.sym} 860 580 0 0 {name=l62 lab=X}
C {lab_pin.sym} 900 610 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 900 580 0 1 {name=l64 lab=VSS}
T {stack of four} 920 530 0 0 0.2 0.2 {}
