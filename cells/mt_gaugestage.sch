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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {large against the tap, about 40 ps at ff and 0.95 V} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VSS}
T {2:1, the tap adds 0.45 um of gate} 400 50 0 0 0.2 0.2 {}
