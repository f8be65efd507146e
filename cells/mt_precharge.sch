v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PREB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {restores 60 fF from a write's full swing in about 1.5 ns at ss, cold; a read swings 0.5 V} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=BLB}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=PREB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {restores 60 fF from a write's full swing in about 1.5 ns at ss, cold; a read swings 0.5 V} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=PREB}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {equaliser} 840 -80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=PREB}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
