v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -90 -30 -60 -30 {}
L 4 -90 30 -60 30 {}
L 4 60 0 90 0 {}
L 4 0 -90 0 -60 {}
L 4 0 60 0 90 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=D dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=GATE_N dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=Q dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {D} -55 -38 0 0 0.2 0.2 {}
T {GATE_N} -55 22 0 0 0.2 0.2 {}
T {Q} 45 -8 0 0 0.2 0.2 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
T {@symname} -60 70 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
