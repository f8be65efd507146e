v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair, 1.5 um by 0.25 um, matched for a split of 300 mV and more at SAE} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.25u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {input pair, 1.5 um by 0.25 um, matched for a split of 300 mV and more at SAE} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=DN}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=XP}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {latch pair, 0.25 um2, the smallest area for matching} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=DP}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {latch pair, 0.25 um2, the smallest area for matching} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l18 lab=XN}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=XP}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {latch pair, 0.25 um2 at twice the length, a weak pull-up for matching} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l22 lab=XP}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=XN}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
T {latch pair, 0.25 um2 at twice the length, a weak pull-up for matching} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 820 330 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l27 lab=SAE}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
T {tail, weak enough that the input pair integrates before the latch takes over, and a small load on SAE} 840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l30 lab=XN}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=SAE}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=VDD}
T {latch reset, restores its node within the precharge} 1240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l34 lab=XP}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=SAE}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {latch reset, restores its node within the precharge} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l46 lab=YN}
C {lab_pin.sym} 1180 600 0 0 {name=l47 lab=XN}
C {lab_pin.sym} 1220 600 0 1 {name=l48 lab=VDD}
T {small buffer input, same load on both latch nodes in any downstream state} 1240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=YN}
C {lab_pin.sym} 20 930 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VSS}
T {buffer} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 420 930 0 1 {name=l54 lab=YP}
C {lab_pin.sym} 380 900 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 420 900 0 1 {name=l56 lab=VDD}
T {small buffer input, same load on both latch nodes in any downstream state} 440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l57 lab=YP}
C {lab_pin.sym} 820 930 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l59 lab=XP}
C {lab_pin.sym} 820 900 0 1 {name=l60 lab=VSS}
T {buffer} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 930 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 1180 900 0 0 {name=l63 lab=YN}
C {lab_pin.sym} 1220 900 0 1 {name=l64 lab=VDD}
T {drives the set-reset latch, one gate pair} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 20 1230 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l67 lab=YN}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=VSS}
T {drives the set-reset latch, one gate pair} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 420 1230 0 1 {name=l70 lab=OUTP}
C {lab_pin.sym} 380 1200 0 0 {name=l71 lab=YP}
C {lab_pin.sym} 420 1200 0 1 {name=l72 lab=VDD}
T {drives the set-reset latch, one gate pair} 440 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 820 1230 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l75 lab=YP}
C {lab_pin.sym} 820 1200 0 1 {name=l76 lab=VSS}
T {drives the set-reset latch, one gate pair} 840 1120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=SAE}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=INP}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=INN}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
