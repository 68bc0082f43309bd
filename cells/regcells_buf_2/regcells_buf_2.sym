v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 0 -60 0 -15 {}
L 4 0 15 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -55 -15 0 0 0.2 0.2 {}
T {X} 45 -15 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -30 40 0 0 0.2 0.2 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
