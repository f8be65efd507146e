v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=D}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=CLK}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=R}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=CB}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {local clock inverter} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=CB}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VSS}
T {local clock inverter} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=CB}
C {lab_pin.sym} 640 130 0 1 {name=l11 lab=CI}
C {lab_pin.sym} 640 100 0 1 {name=l12 lab=VDD}
T {local clock inverter} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=CI}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=CB}
C {lab_pin.sym} 900 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 900 100 0 1 {name=l16 lab=VSS}
T {local clock inverter} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 260 0 0 {name=l18 lab=D}
C {lab_pin.sym} 120 290 0 1 {name=l19 lab=DB}
C {lab_pin.sym} 120 260 0 1 {name=l20 lab=VDD}
T {input inverter, so that a pin held high in sleep meets only gates} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=DB}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=D}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VSS}
T {input inverter, minimum, on the setup path only} 400 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l25 lab=DB}
C {lab_pin.sym} 600 260 0 0 {name=l26 lab=CB}
C {lab_pin.sym} 640 290 0 1 {name=l27 lab=N1}
C {lab_pin.sym} 640 260 0 1 {name=l28 lab=VSS}
T {input gate, open while CLK is low} 660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 260 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 860 260 0 0 {name=l30 lab=CI}
C {lab_pin.sym} 900 290 0 1 {name=l31 lab=DB}
C {lab_pin.sym} 900 260 0 1 {name=l32 lab=VDD}
T {input gate} 920 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 80 420 0 0 {name=l34 lab=R}
C {lab_pin.sym} 120 450 0 1 {name=l35 lab=X1}
C {lab_pin.sym} 120 420 0 1 {name=l36 lab=VDD}
T {master NOR, stack of two, reset leaves the master at 0} 140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 420 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l37 lab=X1}
C {lab_pin.sym} 340 420 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 380 450 0 1 {name=l39 lab=MB}
C {lab_pin.sym} 380 420 0 1 {name=l40 lab=VDD}
T {master NOR, stack of two} 400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l41 lab=MB}
C {lab_pin.sym} 600 420 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 640 450 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 640 420 0 1 {name=l44 lab=VSS}
T {master NOR} 660 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 420 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 390 0 1 {name=l45 lab=MB}
C {lab_pin.sym} 860 420 0 0 {name=l46 lab=R}
C {lab_pin.sym} 900 450 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 900 420 0 1 {name=l48 lab=VSS}
T {master NOR} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 580 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 80 580 0 0 {name=l50 lab=MB}
C {lab_pin.sym} 120 610 0 1 {name=l51 lab=F1}
C {lab_pin.sym} 120 580 0 1 {name=l52 lab=VDD}
T {master inverter, drives the slave and the keeper gate} 140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 580 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l53 lab=F1}
C {lab_pin.sym} 340 580 0 0 {name=l54 lab=MB}
C {lab_pin.sym} 380 610 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 380 580 0 1 {name=l56 lab=VSS}
T {master inverter} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 580 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l57 lab=F1}
C {lab_pin.sym} 600 580 0 0 {name=l58 lab=CI}
C {lab_pin.sym} 640 610 0 1 {name=l59 lab=N1}
C {lab_pin.sym} 640 580 0 1 {name=l60 lab=VSS}
T {keeper gate, open while CLK is high} 660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 580 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 550 0 1 {name=l61 lab=N1}
C {lab_pin.sym} 860 580 0 0 {name=l62 lab=CB}
C {lab_pin.sym} 900 610 0 1 {name=l63 lab=F1}
C {lab_pin.sym} 900 580 0 1 {name=l64 lab=VDD}
T {keeper gate} 920 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l65 lab=F1}
C {lab_pin.sym} 80 740 0 0 {name=l66 lab=CI}
C {lab_pin.sym} 120 770 0 1 {name=l67 lab=S1}
C {lab_pin.sym} 120 740 0 1 {name=l68 lab=VSS}
T {slave gate, open while CLK is high} 140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 740 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 710 0 1 {name=l69 lab=S1}
C {lab_pin.sym} 340 740 0 0 {name=l70 lab=CB}
C {lab_pin.sym} 380 770 0 1 {name=l71 lab=F1}
C {lab_pin.sym} 380 740 0 1 {name=l72 lab=VDD}
T {slave gate} 400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 740 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 710 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 600 740 0 0 {name=l74 lab=R}
C {lab_pin.sym} 640 770 0 1 {name=l75 lab=X2}
C {lab_pin.sym} 640 740 0 1 {name=l76 lab=VDD}
T {output NOR, stack of two} 660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 740 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 710 0 1 {name=l77 lab=X2}
C {lab_pin.sym} 860 740 0 0 {name=l78 lab=S1}
C {lab_pin.sym} 900 770 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 900 740 0 1 {name=l80 lab=VDD}
T {output NOR, stack of two} 920 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 80 900 0 0 {name=l82 lab=S1}
C {lab_pin.sym} 120 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 120 900 0 1 {name=l84 lab=VSS}
T {output NOR, drives a predecoder} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 340 900 0 0 {name=l86 lab=R}
C {lab_pin.sym} 380 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 380 900 0 1 {name=l88 lab=VSS}
T {reset pull-down} 400 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 870 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 600 900 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 640 930 0 1 {name=l91 lab=F2}
C {lab_pin.sym} 640 900 0 1 {name=l92 lab=VDD}
T {weak keeper} 660 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 900 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l93 lab=F2}
C {lab_pin.sym} 860 900 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 900 930 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 900 900 0 1 {name=l96 lab=VSS}
T {weak keeper} 920 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l97 lab=F2}
C {lab_pin.sym} 80 1060 0 0 {name=l98 lab=CB}
C {lab_pin.sym} 120 1090 0 1 {name=l99 lab=S1}
C {lab_pin.sym} 120 1060 0 1 {name=l100 lab=VSS}
T {keeper gate, open while CLK is low} 140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1060 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 1 {name=l101 lab=S1}
C {lab_pin.sym} 340 1060 0 0 {name=l102 lab=CI}
C {lab_pin.sym} 380 1090 0 1 {name=l103 lab=F2}
C {lab_pin.sym} 380 1060 0 1 {name=l104 lab=VDD}
T {keeper gate} 400 1010 0 0 0.2 0.2 {}
