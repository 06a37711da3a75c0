v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -30 10 -20 10 {}
L 4 -20 10 -20 -10 {}
L 4 -20 -10 -10 -10 {}
L 4 -10 -10 -10 10 {}
L 4 -10 10 0 10 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=S0 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=S1 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {A} -35 -26 0 0 0.15 0.15 {}
T {S0} -35 -6 0 0 0.15 0.15 {}
T {S1} -35 14 0 0 0.15 0.15 {}
T {Y} 35 -6 0 1 0.15 0.15 {}
T {VDD} 5 -50 0 0 0.15 0.15 {}
T {VSS} 5 40 0 0 0.15 0.15 {}
T {@name} 40 35 0 1 0.2 0.2 {}
T {@symname} 40 -45 0 1 0.2 0.2 {}
