v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 60 0 0 {name=p2 lab=B}
C {opin.sym} 400 0 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=1.19u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2
l=0.13u
w=1.19u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=MID}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=B}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=MID}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=B}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 220 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l16 lab=VSS}
