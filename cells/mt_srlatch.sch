v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=SB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {set side} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=Q}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=QB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {set side} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=NS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=SB}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {series pair} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=NS}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {series pair} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l18 lab=QB}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=RB}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {reset side} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l22 lab=QB}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=Q}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
T {reset side} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 820 330 0 1 {name=l26 lab=NR}
C {lab_pin.sym} 780 300 0 0 {name=l27 lab=RB}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
T {series pair} 840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=NR}
C {lab_pin.sym} 1220 330 0 1 {name=l30 lab=NC}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=Q}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=VSS}
T {series pair} 1240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l34 lab=QB}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=CLRB}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {clear side, as the reset side} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=NC}
C {lab_pin.sym} 420 630 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l39 lab=CLRB}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=VSS}
T {third of the series stack; the stack only holds QB low, it never sets Q} 440 520 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=SB}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=RB}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=CLRB}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
