v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock inverter} -40 -260 0 0 0.3 0.3 {}
T {Input stack} 160 -260 0 0 0.3 0.3 {}
T {Feedback and keeper} 560 -260 0 0 0.3 0.3 {}
T {X inverter} 960 -260 0 0 0.3 0.3 {}
T {Output driver} 1160 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -20 0 0 {name=p2 lab=GATE_N}
C {opin.sym} 2200 0 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=G}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=GATE_N}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=G}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=GATE_N}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MP2 l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 1 {name=l9 lab=net1}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=D}
C {lab_pin.sym} 220 -180 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -150 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN2 l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l13 lab=net2}
C {lab_pin.sym} 180 150 0 0 {name=l14 lab=D}
C {lab_pin.sym} 220 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP3 l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l17 lab=X}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=GATE_N}
C {lab_pin.sym} 420 -180 0 1 {name=l19 lab=net1}
C {lab_pin.sym} 420 -150 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN3 l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=X}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=G}
C {lab_pin.sym} 420 180 0 1 {name=l23 lab=net2}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 1 {name=l25 lab=X}
C {lab_pin.sym} 580 -150 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 620 -180 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -150 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN4 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l29 lab=X}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=GATE_N}
C {lab_pin.sym} 620 180 0 1 {name=l31 lab=net3}
C {lab_pin.sym} 620 150 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l33 lab=net3}
C {lab_pin.sym} 780 150 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 820 180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MP6 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 780 -150 0 0 {name=l38 lab=X}
C {lab_pin.sym} 820 -180 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 820 -150 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MN6 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l41 lab=Y}
C {lab_pin.sym} 980 150 0 0 {name=l42 lab=X}
C {lab_pin.sym} 1020 180 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MP7 l=0.13u w=1.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 980 -150 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 -150 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MP8 l=0.13u w=1.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l49 lab=Q}
C {lab_pin.sym} 1180 -150 0 0 {name=l50 lab=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -150 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MP9 l=0.13u w=1.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -120 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 1380 -150 0 0 {name=l54 lab=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1420 -150 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MP10 l=0.13u w=1.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -120 0 1 {name=l57 lab=Q}
C {lab_pin.sym} 1580 -150 0 0 {name=l58 lab=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1620 -150 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN7 l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l61 lab=Q}
C {lab_pin.sym} 1180 150 0 0 {name=l62 lab=X}
C {lab_pin.sym} 1220 180 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MN8 l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l65 lab=Q}
C {lab_pin.sym} 1380 150 0 0 {name=l66 lab=X}
C {lab_pin.sym} 1420 180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MN9 l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 1580 150 0 0 {name=l70 lab=X}
C {lab_pin.sym} 1620 180 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MN10 l=0.13u w=0.89u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 1780 150 0 0 {name=l74 lab=X}
C {lab_pin.sym} 1820 180 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l76 lab=VSS}
