v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 0 0 120 0 120 100 0 100 0 0 {}
L 4 -20 40 0 40 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 60 -20 60 0 {}
L 4 60 100 60 120 {}
B 5 137.5 17.5 142.5 22.5 {name=B[3:0] dir=out}
B 5 137.5 37.5 142.5 42.5 {name=T[14:0] dir=out}
B 5 -22.5 37.5 -17.5 42.5 {name=SEL dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=VSS dir=inout}
T {B[3:0]} 80 14 0 0 0.2 0.2 {}
T {T[14:0]} 74 34 0 0 0.2 0.2 {}
T {SEL} 4 34 0 0 0.2 0.2 {}
T {VDD} 64 4 0 0 0.2 0.2 {}
T {VSS} 64 84 0 0 0.2 0.2 {}
T {walk} 4 60 0 0 0.25 0.25 {}
T {@name} 0 -16 0 0 0.2 0.2 {}
