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
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=PAD dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=IOVDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A} -55 -47 0 0 0.2 0.2 {}
T {VBN} -55 -7 0 0 0.2 0.2 {}
T {VBP} -55 13 0 0 0.2 0.2 {}
T {PAD} 55 -7 0 1 0.2 0.2 {}
T {VDD} -35 -57 0 0 0.15 0.15 {}
T {IOVDD} 5 -57 0 0 0.15 0.15 {}
T {VSS} 5 47 0 0 0.15 0.15 {}
T {@name} 60 -75 0 1 0.2 0.2 {}
T {@symname} -60 -75 0 0 0.2 0.2 {}
