v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {ten times the pull-down, so that the gate trips with RBL near half the supply, not near 0.1 VDD} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {unit} 440 -80 0 0 0.2 0.2 {}
