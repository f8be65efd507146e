v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=B}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {four units} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=B}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {four units} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=X1}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=A}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {four units, twice for the stack of two; A next to Y for the late input} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=X1}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=B}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {as M3} 1240 -80 0 0 0.2 0.2 {}
