v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {minimum width, long channel so that it loses to the access device in a write at sf} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VSS}
T {cell ratio 4 over access, read-stable at fs} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VSS}
T {minimum access, slows the bitline so that the swing past SAE stays short} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 100 0 0 {name=M4 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VDD}
T {as M1} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=VSS}
T {as M2} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VSS}
T {as M3} 400 210 0 0 0.2 0.2 {}
