v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=WEN}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=D}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=BL}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=BLB}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=D}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=DB}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {data inverter, drives two gates} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=D}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VSS}
T {data inverter} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VSS}
T {enable next to the bitline keeps its load small when off} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=D}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VSS}
T {stack of two, flips the cell at sf, cold} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=NA}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=VSS}
T {enable next to the bitline keeps its load small when off} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=NA}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=DB}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VSS}
T {stack of two, flips the cell at sf, cold} 400 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 600 260 0 0 {name=l26 lab=BLB}
C {lab_pin.sym} 640 290 0 1 {name=l27 lab=BL}
C {lab_pin.sym} 640 260 0 1 {name=l28 lab=VDD}
T {holds BL at the supply while BLB is pulled low, so the cell keeps its 1} 660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 260 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 860 260 0 0 {name=l30 lab=BL}
C {lab_pin.sym} 900 290 0 1 {name=l31 lab=BLB}
C {lab_pin.sym} 900 260 0 1 {name=l32 lab=VDD}
T {holds BLB at the supply while BL is pulled low} 920 210 0 0 0.2 0.2 {}
