v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {data inverter, drives two gates} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=D}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {data inverter} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=NB}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=WEN}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {enable next to the bitline keeps its load small when off} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=D}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {stack of two, flips the cell at sf, cold} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 20 330 0 1 {name=l18 lab=NA}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=WEN}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {enable next to the bitline keeps its load small when off} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=NA}
C {lab_pin.sym} 420 330 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VSS}
T {stack of two, flips the cell at sf, cold} 440 220 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=WEN}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=D}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=BL}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=BLB}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
