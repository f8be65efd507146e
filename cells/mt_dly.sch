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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=X}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {long channel for delay} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=X}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VSS}
T {long channel for delay} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=X}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VDD}
T {restores the edge} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=X}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VSS}
T {restores the edge} 920 50 0 0 0.2 0.2 {}
