v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=SAE}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {15 tail devices of 4 um} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M2 l=0.13u w=45u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VDD}
T {15 sets of reset devices, 3 um each} 400 50 0 0 0.2 0.2 {}
