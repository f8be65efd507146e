v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=HSB}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=HLB}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=DIS}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=ASB}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=RSB}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=VRET}
C {iopin.sym} -200 -20 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=HSB}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {first wake step, limits in-rush into VDDP} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M2 l=0.13u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=HLB}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VDD}
T {about 30 ohm at ss, -20 C, holds read droop under 5%} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=ASB}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VDD}
T {array switch, carries write and leakage current only} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 100 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=VRET}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=RSB}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VDD}
T {retention switch, well on VDD keeps it off in operation} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=DIS}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=VSS}
T {collapses VDDP in sleep, after the header is off} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M6 l=10u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VSS}
T {about 2.5 pF of MOS decoupling on VDDP} 400 210 0 0 0.2 0.2 {}
