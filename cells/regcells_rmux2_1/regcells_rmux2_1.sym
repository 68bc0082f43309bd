v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -70 40 -40 40 40 -40 70 -40 -70 {}
L 4 -70 -30 -40 -30 {}
L 4 -70 30 -40 30 {}
L 4 -70 60 -40 60 {}
L 4 40 0 70 0 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=A0 dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=A1 dir=in}
B 5 -72.5 57.5 -67.5 62.5 {name=S dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=X dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 4 0 -110 0 -55 {}
L 4 0 55 0 110 {}
T {A0} -35 -40 0 0 0.2 0.2 {}
T {A1} -35 20 0 0 0.2 0.2 {}
T {S} -35 50 0 0 0.2 0.2 {}
T {X} 20 -10 0 0 0.2 0.2 {}
T {VDD} 5 -105 0 0 0.2 0.2 {}
T {VSS} 5 95 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.2 0.2 {}
T {@name} -40 120 0 0 0.2 0.2 {}
