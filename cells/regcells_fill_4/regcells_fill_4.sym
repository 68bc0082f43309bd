v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -30 30 -30 30 30 -30 30 -30 -30 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -30 35 0 0 0.2 0.2 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
