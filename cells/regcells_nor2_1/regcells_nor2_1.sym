v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -24 -20 {}
L 4 -60 20 -24 20 {}
L 4 40 0 60 0 {}
L 4 -30 -30 0 -30 {}
L 4 -30 30 0 30 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 0 -30 30 0 {}
L 4 0 30 30 0 {}
A 4 -60 0 42.43 315 90 {}
A 4 35 0 5 180 360 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -55 -35 0 0 0.2 0.2 {}
T {B} -55 5 0 0 0.2 0.2 {}
T {Y} 45 -15 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -30 40 0 0 0.2 0.2 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
