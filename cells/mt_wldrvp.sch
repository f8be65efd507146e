v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=CLAMP}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=RAIL}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=RAIL}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=RAIL}
T {17 access gates and wire; n-well on the rail, so the word line follows the rail down to one threshold} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {finishes the fall once the row gate has turned} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=CLAMP}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {holds WL low while VDDP is off, small against M1} 840 -80 0 0 0.2 0.2 {}
