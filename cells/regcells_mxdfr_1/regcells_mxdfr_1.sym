v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -90 -60 -60 -60 {}
L 4 -90 -30 -60 -30 {}
L 4 -90 0 -60 0 {}
L 4 -90 30 -60 30 {}
L 4 -90 60 -60 60 {}
L 4 60 0 90 0 {}
L 4 0 -110 0 -80 {}
L 4 0 80 0 110 {}
L 4 -60 20 -50 30 {}
L 4 -50 30 -60 40 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=D0 dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=D1 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=S dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=CLK dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=RESET_B dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=Q dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {D0} -55 -68 0 0 0.2 0.2 {}
T {D1} -55 -38 0 0 0.2 0.2 {}
T {S} -55 -8 0 0 0.2 0.2 {}
T {CLK} -45 22 0 0 0.2 0.2 {}
T {RESET_B} -55 52 0 0 0.2 0.2 {}
T {Q} 45 -8 0 0 0.2 0.2 {}
T {VDD} 5 -105 0 0 0.2 0.2 {}
T {VSS} 5 85 0 0 0.2 0.2 {}
T {@symname} -60 90 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
