v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=A0}
C {ipin.sym} -400 0 0 0 {name=p2 lab=A1}
C {ipin.sym} -400 100 0 0 {name=p3 lab=S}
C {opin.sym} 900 0 0 0 {name=p4 lab=X}
C {iopin.sym} -400 -300 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 300 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MN1
l=0.13u
w=0.89u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -320 150 0 0 {name=l1 lab=SB}
C {lab_pin.sym} -280 120 0 1 {name=l2 lab=n1}
C {lab_pin.sym} -280 150 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 180 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 150 0 0 {name=MN2
l=0.13u
w=0.89u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -200 150 0 0 {name=l5 lab=A0}
C {lab_pin.sym} -160 120 0 1 {name=l6 lab=Y}
C {lab_pin.sym} -160 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -160 180 0 1 {name=l8 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 150 0 0 {name=MN3
l=0.13u
w=0.89u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 150 0 0 {name=l9 lab=A1}
C {lab_pin.sym} -40 120 0 1 {name=l10 lab=Y}
C {lab_pin.sym} -40 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -40 180 0 1 {name=l12 lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 150 0 0 {name=MN4
l=0.13u
w=0.89u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 150 0 0 {name=l13 lab=S}
C {lab_pin.sym} 80 120 0 1 {name=l14 lab=n3}
C {lab_pin.sym} 80 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 80 180 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -150 0 0 {name=MP1
l=0.13u
w=1.19u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 160 -150 0 0 {name=l17 lab=SB}
C {lab_pin.sym} 200 -120 0 1 {name=l18 lab=m}
C {lab_pin.sym} 200 -150 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 200 -180 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MP2
l=0.13u
w=1.19u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -150 0 0 {name=l21 lab=A0}
C {lab_pin.sym} 320 -120 0 1 {name=l22 lab=m}
C {lab_pin.sym} 320 -150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -180 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -150 0 0 {name=MP3
l=0.13u
w=1.19u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -150 0 0 {name=l25 lab=A1}
C {lab_pin.sym} 440 -120 0 1 {name=l26 lab=Y}
C {lab_pin.sym} 440 -150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 440 -180 0 1 {name=l28 lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -150 0 0 {name=MP4
l=0.13u
w=1.19u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -150 0 0 {name=l29 lab=S}
C {lab_pin.sym} 560 -120 0 1 {name=l30 lab=Y}
C {lab_pin.sym} 560 -150 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 560 -180 0 1 {name=l32 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 150 0 0 {name=MN5
l=0.13u
w=0.89u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 150 0 0 {name=l33 lab=S}
C {lab_pin.sym} 680 120 0 1 {name=l34 lab=SB}
C {lab_pin.sym} 680 150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 680 180 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -150 0 0 {name=MP5
l=0.13u
w=1.19u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -150 0 0 {name=l37 lab=S}
C {lab_pin.sym} 800 -120 0 1 {name=l38 lab=SB}
C {lab_pin.sym} 800 -150 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 800 -180 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MN6
l=0.13u
w=0.89u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 150 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 920 120 0 1 {name=l42 lab=X}
C {lab_pin.sym} 920 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 180 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 150 0 0 {name=MN7
l=0.13u
w=0.89u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 150 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 1040 120 0 1 {name=l46 lab=X}
C {lab_pin.sym} 1040 150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1040 180 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -150 0 0 {name=MP6
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -150 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 1160 -120 0 1 {name=l50 lab=X}
C {lab_pin.sym} 1160 -150 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1160 -180 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -150 0 0 {name=MP7
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -150 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 1280 -120 0 1 {name=l54 lab=X}
C {lab_pin.sym} 1280 -150 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1280 -180 0 1 {name=l56 lab=VDD}
