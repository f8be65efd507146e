v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=EN}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=R1
w=0.5e-6
l=6.6e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=INN}
T {about 20 kohm, a tenth of the divider} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 100 0 0 {name=R2
w=0.5e-6
l=59e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 70 0 1 {name=l3 lab=INN}
C {lab_pin.sym} 360 130 0 1 {name=l4 lab=TAIL}
T {about 175 kohm, 5 uA while the monitor runs} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=VSS}
T {cuts the divider current when the monitor stops} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M2 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 860 100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 900 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 900 100 0 1 {name=l12 lab=VSS}
T {about 40 fF, holds INN against kickback} 920 50 0 0 0.2 0.2 {}
