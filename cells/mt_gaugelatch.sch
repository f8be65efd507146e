v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=D}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=EN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=ENB}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=QB}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=D}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=A}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {small tap, 2:1 so both tap edges sample alike} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=A}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=X}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VDD}
T {clock next to the storage node} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=X}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=B}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VSS}
T {clock next to the storage node} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=B}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=D}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VSS}
T {small tap on the gauge stage} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=X}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=XB}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=VDD}
T {keeper inverter, the only load on X} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=X}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VSS}
T {keeper inverter} 400 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 600 260 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 640 290 0 1 {name=l27 lab=C}
C {lab_pin.sym} 640 260 0 1 {name=l28 lab=VDD}
T {weak feedback, off while open} 660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 260 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 1 {name=l29 lab=C}
C {lab_pin.sym} 860 260 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 900 290 0 1 {name=l31 lab=X}
C {lab_pin.sym} 900 260 0 1 {name=l32 lab=VDD}
T {weak feedback} 920 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l33 lab=X}
C {lab_pin.sym} 80 420 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 120 450 0 1 {name=l35 lab=E}
C {lab_pin.sym} 120 420 0 1 {name=l36 lab=VSS}
T {weak feedback} 140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 420 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l37 lab=E}
C {lab_pin.sym} 340 420 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 380 450 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 420 0 1 {name=l40 lab=VSS}
T {weak feedback} 400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 420 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 600 420 0 0 {name=l42 lab=XB}
C {lab_pin.sym} 640 450 0 1 {name=l43 lab=QB}
C {lab_pin.sym} 640 420 0 1 {name=l44 lab=VDD}
T {drives the output isolation} 660 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 420 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 390 0 1 {name=l45 lab=QB}
C {lab_pin.sym} 860 420 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 900 450 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 900 420 0 1 {name=l48 lab=VSS}
T {drives the output isolation} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 580 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 80 580 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 120 610 0 1 {name=l51 lab=Q}
C {lab_pin.sym} 120 580 0 1 {name=l52 lab=VDD}
T {second sense for alternate stages} 140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 580 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 340 580 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 380 610 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 380 580 0 1 {name=l56 lab=VSS}
T {second sense for alternate stages} 400 530 0 0 0.2 0.2 {}
